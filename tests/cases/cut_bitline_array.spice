* cut_bitline_array.spice, a hand-written extraction for test_cut_bitline.py
.subckt sirten_array VDD VSSA WBL0 RBL0 RBL1
+ RBL2 RBL3 RBL4 WWL0 RWL0 RWLM0 RWLM1 WCOL0
X0 xr0c0_rd xr0c0_q RBL0 VSSA sg13_lv_nmos w=1u l=0.13u
X1 RWLM0 RWL0 xr0c0_rd VSSA sg13_lv_nmos w=1u l=0.13u
X2 xr0c4_rd xr0c4_q RBL4 VSSA sg13_lv_nmos w=1u l=0.13u
X3 RWLM1 RWL0 xr0c4_rd VSSA sg13_lv_nmos w=1u l=0.13u
X4 xr0c0_qb xr0c0_q VSSA VSSA sg13_lv_nmos w=0.3u l=0.13u
X5 WBL0 WCOL0 xr0c0_wq VSSA sg13_lv_nmos
+ w=1.2u l=0.13u
C0 RBL0 RBL1 1e-15
C1 RBL0 RWL0 2e-15
C2 xr0c0_rd RWLM0 3e-15
C3 RBL3 RBL4 4e-15
C4 RBL4 WBL0 5e-15
C5 xr0c0_q xr0c0_qb 6e-15
C6 xr0c4_rd RBL0 7e-15
C7 xr0c0_wq WWL0 8e-15
.ends sirten_array
