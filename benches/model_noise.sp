SIRTEN model bench, input-referred noise of the sense latch
* ----------------------------------------------------------------------------
* model_noise.sp    latch noise from .noise and integration time
* ----------------------------------------------------------------------------
* Deck body for model/latch.py, which puts the corner's header and the cells
* above it and integrates the spectrum written here. ngspice has no periodic
* noise analysis, so the figure is an estimate: the .noise of XDUT biased as
* at the start of the integration phase, up to the noise bandwidth of the
* window that XTRAN's transient gives.
*
* DIP and DIN discharge within about 0.6 ns of SAE at ss, 0.55 V, and the
* input pair then drives OUTP and OUTN through the regenerating NMOS. The
* input difference is integrated on OUTP and OUTN with their trim units, so
* XDUT holds those two nodes at their precharge level (VDD) by inductors
* that open at every frequency of the analysis, and lets DIP and DIN find
* their own level under SAE high.

* KLU breaks .noise, so this deck goes back to the Sparse solver
.option sparse

* ----------------------------------------------------------------------------
* Supply, reference and trim code
* ----------------------------------------------------------------------------
* The bench resistors are noiseless, so the figure holds the latch alone.
VDD    vdd    0      {vdd}
VVREF  vrefs  0      {vdd-0.05}
VHIGH  high   0      {vdd}

* code 1000, CAL low, as in a read
RTRIM0 0      trim0  2k noisy=0
RTRIM1 0      trim1  2k noisy=0
RTRIM2 0      trim2  2k noisy=0
RTRIM3 high   trim3  2k noisy=0
RCAL   0      cal    2k noisy=0

* ----------------------------------------------------------------------------
* Noise copy, SAE high
* ----------------------------------------------------------------------------
VIN    sains  vrefs  dc 0 ac 1
RSAIN  sains  sain   2k noisy=0
RSREF  vrefs  sref   2k noisy=0
RSAE   high   sae    2k noisy=0
XDUT   sain sref sae trim0 trim1 trim2 trim3 cal q vdd 0 sirten_latch
CQ     q      0      20f

* 1 uH in the transient, where XDUT plays no part. With 1 MH there, the
* Sparse solver stopped the transient at its first step (ff, 0.75 V).
LOUTP  vdd    xdut.outp 1u
LOUTN  vdd    xdut.outn 1u

* The SR latch would otherwise start from its balanced state
.nodeset v(xdut.qi)=0 v(xdut.qbi)={vdd}

* ----------------------------------------------------------------------------
* Transient copy, one SAE edge
* ----------------------------------------------------------------------------
RTSAIN vrefs  tsain  2k noisy=0
RTSREF vrefs  tsref  2k noisy=0
VTSAE  tsaes  0      pulse(0 {vdd} 2n 0.5n 0.5n 30n 100n)
RTSAE  tsaes  tsae   2k noisy=0
XTRAN  tsain tsref tsae trim0 trim1 trim2 trim3 cal tq vdd 0 sirten_latch
CTQ    tq     0      20f

.ic v(xtran.qi)=0 v(xtran.qbi)={vdd}

.control
set num_threads=1
let vsup = @vdd[dc]

* ----------------------------------------------------------------------------
* Integration time
* ----------------------------------------------------------------------------
* From SAE at half supply until the output common mode has fallen by VDD/4,
* half its way to the VDD/2 at which it ends once the latch has decided
tran 10p 20n
let outcm = (v(xtran.outp) + v(xtran.outn))/2
let sae_level = vsup/2
let outcm_level = 0.75*vsup
meas tran sae_rise when v(tsae)=$&sae_level rise=1
meas tran outcm_fall when outcm=$&outcm_level fall=1
let integration_time = outcm_fall - sae_rise
print integration_time

* ----------------------------------------------------------------------------
* Noise from SAIN to OUTP - OUTN
* ----------------------------------------------------------------------------
alter loutp = 1meg
alter loutn = 1meg

* From 1 kHz, about 10,000 read cycles. Flicker noise below that would add
* under 1% of the noise power per decade at ss and at ff.
noise v(xdut.outp, xdut.outn) vin dec 50 1k 100g
setplot noise1
set wr_singlescale
set wr_vecnames
wrdata noise_spectrum.txt inoise_spectrum
quit
.endc
.end
