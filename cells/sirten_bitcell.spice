* ----------------------------------------------------------------------------
* sirten_bitcell.spice    10T cell with a hard-coded read port
* ----------------------------------------------------------------------------
* Junction areas are left to the kit's MOS subcircuit, which computes them
* from w and ng when as and ad are not given.

.subckt sirten_bitcell WBL WBLB RBL WWL WCOL RWL RWLM VDD VSS

* ----------------------------------------------------------------------------
* Storage latch
* ----------------------------------------------------------------------------
* In this kit a short NMOS leaks far less than a long one (reverse short
* channel effect), so the pull-downs use minimum length and the pull-ups a
* long one.
xpu_q   q    qb   VDD  VDD  sg13_lv_pmos w=0.15u l=1.00u ng=1  $ weak pull-up so the pass stack can write
xpd_q   q    qb   VSS  VSS  sg13_lv_nmos w=0.30u l=0.13u ng=1  $ short channel leaks least in this kit
xpu_qb  qb   q    VDD  VDD  sg13_lv_pmos w=0.15u l=1.00u ng=1  $ weak pull-up so the pass stack can write
xpd_qb  qb   q    VSS  VSS  sg13_lv_nmos w=0.30u l=0.13u ng=1  $ short channel leaks least in this kit

* ----------------------------------------------------------------------------
* Write pass gates
* ----------------------------------------------------------------------------
xcol_q  WBL  WCOL wq   VSS  sg13_lv_nmos w=1.20u l=0.13u ng=1  $ series pair must overpower the pull-up at sf
xrow_q  wq   WWL  q    VSS  sg13_lv_nmos w=1.20u l=0.13u ng=1  $ series pair must overpower the pull-up at sf
xcol_qb WBLB WCOL wqb  VSS  sg13_lv_nmos w=1.20u l=0.13u ng=1  $ series pair must overpower the pull-up at sf
xrow_qb wqb  WWL  qb   VSS  sg13_lv_nmos w=1.20u l=0.13u ng=1  $ series pair must overpower the pull-up at sf

* ----------------------------------------------------------------------------
* Read port
* ----------------------------------------------------------------------------
xrd_data RBL q    rd   VSS  sg13_lv_nmos w=1.00u l=0.13u ng=1  $ read current budget, data gate at RBL end
xrd_word rd  RWL  RWLM VSS  sg13_lv_nmos w=1.00u l=0.13u ng=1  $ read current budget

.ends sirten_bitcell
