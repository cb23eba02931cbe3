* ----------------------------------------------------------------------------
* sirten.spice    SIRTEN macro, core and calibration controller
* ----------------------------------------------------------------------------
* The controller reads the latch outputs Q0 to Q3 as its decisions.

.include sirten_core.spice
.include sirten_cal.spice

.subckt sirten CLK RST_N A0 A1 A2 A3 WS0 WS1 D0 D1 D2 D3 WE RE VREF
+ Q0 Q1 Q2 Q3 CAL_DONE VDD VSS VSSA

Xcal CLK RST_N Q0 Q1 Q2 Q3
+ TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 TRIM5 TRIM6 TRIM7
+ TRIM8 TRIM9 TRIM10 TRIM11 TRIM12 TRIM13 TRIM14 TRIM15
+ CALR DONER VDD VSS sirten_cal

Xcore CLK A0 A1 A2 A3 WS0 WS1 D0 D1 D2 D3 WE RE VREF
+ TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 TRIM5 TRIM6 TRIM7
+ TRIM8 TRIM9 TRIM10 TRIM11 TRIM12 TRIM13 TRIM14 TRIM15
+ CALR DONER Q0 Q1 Q2 Q3 CAL_DONE VDD VSS VSSA sirten_core

* reset pin wire to the controller
Cw_rst   RST_N VSS 10f
.ends
