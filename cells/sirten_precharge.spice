* ----------------------------------------------------------------------------
* sirten_precharge.spice    read bitline precharge to VDD
* ----------------------------------------------------------------------------
* VSS carries no device and is kept for a uniform port list. Junction areas
* are left to the kit's MOS subcircuit.

.subckt sirten_precharge RBL PCH_B VDD VSS

xpch    RBL  PCH_B VDD  VDD  sg13_lv_pmos w=1.00u l=0.13u ng=1  $ restores 25 fF from 0 V well inside 30 ns at ss

.ends sirten_precharge
