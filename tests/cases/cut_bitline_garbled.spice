* cut_bitline_garbled.spice, an extraction cut short, for test_cut_bitline.py
.subckt sirten_array VDD VSSA RBL0 RBL1 RBL2 RBL3 RWL0 RWLM0
X0 xr0c0_rd xr0c0_q RBL0 VSSA sg13_lv_nmos w=1u l=0.13u
X1 RWLM0 RWL0 xr0c0_rd VSSA sg13_lv_nmos w=1u l=0.13u
C0 RBL0 RWL0
