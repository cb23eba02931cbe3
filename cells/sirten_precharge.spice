* ----------------------------------------------------------------------------
* sirten_precharge.spice    read bitline precharge to VDD
* ----------------------------------------------------------------------------
* VSS carries no device and is kept for a uniform port list. Junction areas
* are left to the kit's MOS subcircuit.

.subckt sirten_precharge RBL PCH_B VDD VSS

xpch    RBL  PCH_B VDD  VDD  sg13_lv_pmos w=2.00u l=0.13u ng=1  $ holds a half-selected RBL within 5 mV at fs, 0.75 V (1 um gave 10.4 mV)

.ends sirten_precharge
