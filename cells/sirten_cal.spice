* ----------------------------------------------------------------------------
* sirten_cal.spice    Calibration controller, d_cosim view
* ----------------------------------------------------------------------------

.subckt sirten_cal CLK RST_N DEC0 DEC1 DEC2 DEC3
+ TRIM0 TRIM1 TRIM2  TRIM3  TRIM4  TRIM5  TRIM6  TRIM7
+ TRIM8 TRIM9 TRIM10 TRIM11 TRIM12 TRIM13 TRIM14 TRIM15
+ CAL CAL_DONE VDD VSS

* ----------------------------------------------------------------------------
* Input sampling
* ----------------------------------------------------------------------------

* Each input node also carries a kit buffer input, so it sees the gate load
* of the synthesised logic rather than the bridge's infinite impedance.
xload_clk   load_clk   CLK   VDD VSS sg13g2_buf_1  $ smallest kit buffer, one gate load
xload_rst   load_rst   RST_N VDD VSS sg13g2_buf_1  $ smallest kit buffer, one gate load
xload_dec0  load_dec0  DEC0  VDD VSS sg13g2_buf_1  $ smallest kit buffer, one gate load
xload_dec1  load_dec1  DEC1  VDD VSS sg13g2_buf_1  $ smallest kit buffer, one gate load
xload_dec2  load_dec2  DEC2  VDD VSS sg13g2_buf_1  $ smallest kit buffer, one gate load
xload_dec3  load_dec3  DEC3  VDD VSS sg13g2_buf_1  $ smallest kit buffer, one gate load

asample [CLK RST_N DEC3 DEC2 DEC1 DEC0]
+       [clk_d rst_n_d dec3_d dec2_d dec1_d dec0_d] cal_sample

.model cal_sample adc_bridge
+ in_low     = {vdd/2}
+ in_high    = {vdd/2}
+ rise_delay = 100p
+ fall_delay = 100p

* ----------------------------------------------------------------------------
* Controller
* ----------------------------------------------------------------------------

* Ports are most significant bit first: {clk, rst_n, dec[3:0]} in and
* {trim[15:0], cal, cal_done} out.
acontrol [clk_d rst_n_d dec3_d dec2_d dec1_d dec0_d]
+ [trim15_d trim14_d trim13_d trim12_d trim11_d trim10_d trim9_d trim8_d
+  trim7_d  trim6_d  trim5_d  trim4_d  trim3_d  trim2_d  trim1_d trim0_d
+  cal_d cal_done_d] cal_logic

.model cal_logic d_cosim
+ simulation = "$ROOT/build/cosim/sirten_cal_cosim.so"
+ delay      = 100p

* ----------------------------------------------------------------------------
* Output drive
* ----------------------------------------------------------------------------

adrive [trim15_d trim14_d trim13_d trim12_d trim11_d trim10_d trim9_d trim8_d
+       trim7_d  trim6_d  trim5_d  trim4_d  trim3_d  trim2_d  trim1_d trim0_d
+       cal_d cal_done_d]
+      [drive15 drive14 drive13 drive12 drive11 drive10 drive9 drive8
+       drive7  drive6  drive5  drive4  drive3  drive2  drive1 drive0
+       drive_cal drive_cal_done] cal_drive

.model cal_drive dac_bridge
+ out_low    = 0
+ out_high   = {vdd}
+ out_undef  = {vdd/2}
+ input_load = 1f
+ t_rise     = 1n
+ t_fall     = 1n

xout0   TRIM0    drive0         VDD VSS sg13g2_buf_1  $ smallest kit buffer, switches 7.4 ns after CLK at ss
xout1   TRIM1    drive1         VDD VSS sg13g2_buf_1  $ smallest kit buffer, switches 7.4 ns after CLK at ss
xout2   TRIM2    drive2         VDD VSS sg13g2_buf_1  $ smallest kit buffer, switches 7.4 ns after CLK at ss
xout3   TRIM3    drive3         VDD VSS sg13g2_buf_1  $ smallest kit buffer, switches 7.4 ns after CLK at ss
xout4   TRIM4    drive4         VDD VSS sg13g2_buf_1  $ smallest kit buffer, switches 7.4 ns after CLK at ss
xout5   TRIM5    drive5         VDD VSS sg13g2_buf_1  $ smallest kit buffer, switches 7.4 ns after CLK at ss
xout6   TRIM6    drive6         VDD VSS sg13g2_buf_1  $ smallest kit buffer, switches 7.4 ns after CLK at ss
xout7   TRIM7    drive7         VDD VSS sg13g2_buf_1  $ smallest kit buffer, switches 7.4 ns after CLK at ss
xout8   TRIM8    drive8         VDD VSS sg13g2_buf_1  $ smallest kit buffer, switches 7.4 ns after CLK at ss
xout9   TRIM9    drive9         VDD VSS sg13g2_buf_1  $ smallest kit buffer, switches 7.4 ns after CLK at ss
xout10  TRIM10   drive10        VDD VSS sg13g2_buf_1  $ smallest kit buffer, switches 7.4 ns after CLK at ss
xout11  TRIM11   drive11        VDD VSS sg13g2_buf_1  $ smallest kit buffer, switches 7.4 ns after CLK at ss
xout12  TRIM12   drive12        VDD VSS sg13g2_buf_1  $ smallest kit buffer, switches 7.4 ns after CLK at ss
xout13  TRIM13   drive13        VDD VSS sg13g2_buf_1  $ smallest kit buffer, switches 7.4 ns after CLK at ss
xout14  TRIM14   drive14        VDD VSS sg13g2_buf_1  $ smallest kit buffer, switches 7.4 ns after CLK at ss
xout15  TRIM15   drive15        VDD VSS sg13g2_buf_1  $ smallest kit buffer, switches 7.4 ns after CLK at ss
xout16  CAL      drive_cal      VDD VSS sg13g2_buf_1  $ smallest kit buffer, switches 7.4 ns after CLK at ss
xout17  CAL_DONE drive_cal_done VDD VSS sg13g2_buf_1  $ smallest kit buffer, switches 7.4 ns after CLK at ss

.ends sirten_cal
