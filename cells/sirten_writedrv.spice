* ----------------------------------------------------------------------------
* sirten_writedrv.spice    write bitline driver, both lines high when idle
* ----------------------------------------------------------------------------
* Junction areas are left to the kit's MOS subcircuit.

.subckt sirten_writedrv D WEN WBL WBLB VDD VSS

* ----------------------------------------------------------------------------
* Input inverters
* ----------------------------------------------------------------------------
xwen_p  wenb WEN  VDD  VDD  sg13_lv_pmos w=0.60u l=0.13u ng=1  $ drives two NOR inputs
xwen_n  wenb WEN  VSS  VSS  sg13_lv_nmos w=0.30u l=0.13u ng=1  $ drives two NOR inputs
xd_p    db   D    VDD  VDD  sg13_lv_pmos w=0.60u l=0.13u ng=1  $ drives one NOR input
xd_n    db   D    VSS  VSS  sg13_lv_nmos w=0.30u l=0.13u ng=1  $ drives one NOR input

* ----------------------------------------------------------------------------
* Predrive, high while the line must be pulled low
* ----------------------------------------------------------------------------
xlo_p1  plo  wenb VDD  VDD  sg13_lv_pmos w=2.00u l=0.13u ng=1  $ series pair drives the output inverter
xlo_p2  lo   D    plo  VDD  sg13_lv_pmos w=2.00u l=0.13u ng=1  $ series pair drives the output inverter
xlo_n1  lo   wenb VSS  VSS  sg13_lv_nmos w=0.30u l=0.13u ng=1  $ pull-down only releases the output
xlo_n2  lo   D    VSS  VSS  sg13_lv_nmos w=0.30u l=0.13u ng=1  $ pull-down only releases the output

xlob_p1 plob wenb VDD  VDD  sg13_lv_pmos w=2.00u l=0.13u ng=1  $ series pair drives the output inverter
xlob_p2 lob  db   plob VDD  sg13_lv_pmos w=2.00u l=0.13u ng=1  $ series pair drives the output inverter
xlob_n1 lob  wenb VSS  VSS  sg13_lv_nmos w=0.30u l=0.13u ng=1  $ pull-down only releases the output
xlob_n2 lob  db   VSS  VSS  sg13_lv_nmos w=0.30u l=0.13u ng=1  $ pull-down only releases the output

* ----------------------------------------------------------------------------
* Bitline outputs
* ----------------------------------------------------------------------------
xbl_p   WBL  lo   VDD  VDD  sg13_lv_pmos w=3.00u l=0.13u ng=2  $ restores four columns before the next cycle
xbl_n   WBL  lo   VSS  VSS  sg13_lv_nmos w=4.00u l=0.13u ng=2  $ four columns low well inside 30 ns at ss
xblb_p  WBLB lob  VDD  VDD  sg13_lv_pmos w=3.00u l=0.13u ng=2  $ restores four columns before the next cycle
xblb_n  WBLB lob  VSS  VSS  sg13_lv_nmos w=4.00u l=0.13u ng=2  $ four columns low well inside 30 ns at ss

.ends sirten_writedrv
