* bench_stage: hand-written in the form of the kit's extracted .sp as signoff gives it in
* SIGNOFF_NETLIST (M devices renamed N, W= dropped, continuation lines joined).
* DFFHQNx1_ASAP7_75t_R: QN driven by NM11 (3 fins) and by NM23 + NM24 (2 + 1 fins), 3/3 in all.
* A decoy cell first, whose nets have the same names and other fins.
.subckt PM_DFFHQNx2_ASAP7_75t_R%QN vss 5 3 4
c1 3 vss 0.0086f $X=1.026 $Y=0.0675
r1 5 3 0.154321 $w=8.1e-08 $l=1.25e-08 $layer=N_src_drn $thickness=1e-09 $X=1.0115 $Y=0.0675 $X2=1.026 $Y2=0.0675
r2 3 4 19.3796 $a=3.24e-16 $layer=V0LISD $X=1.026 $Y=0.0675 $X2=1.026 $Y2=0.036
.ends PM_DFFHQNx2_ASAP7_75t_R%QN

.subckt DFFHQNx2_ASAP7_75t_R VSS VDD CLK D QN
NM11 N_M11_d N_M11_g VSS VSS nmos_rvt l=2e-08 nfin=5 $x=0.989 $y=0.027
NM23 N_M23_d N_M23_g VDD VDD pmos_rvt l=2e-08 nfin=5 $x=0.989 $y=0.162
x_PM_DFFHQNx2_ASAP7_75t_R%QN vss QN N_M11_d N_M23_d PM_DFFHQNx2_ASAP7_75t_R%QN
.ends DFFHQNx2_ASAP7_75t_R

.subckt PM_DFFHQNx1_ASAP7_75t_R%QN vss 19 13 25 26 21 1 8
c1 1 vss 0.00861871f $X=1.026 $Y=0.0675
c2 8 vss 0.038405f $X=1.0115 $Y=0.2025
r1 25 8 0.0308642 $w=8.1e-08 $l=2.5e-09 $layer=P_src_drn $thickness=1e-09 $X=1.0086 $Y=0.2025 $X2=1.0115 $Y2=0.2025
r2 26 8 0.0308642 $w=8.1e-08 $l=2.5e-09 $layer=P_src_drn $thickness=1e-09 $X=1.0626 $Y=0.2025 $X2=1.0115 $Y2=0.2025
r3 13 1 0.0308642 $w=8.1e-08 $l=2.5e-09 $layer=N_src_drn $thickness=1e-09 $X=1.0086 $Y=0.0675 $X2=1.026 $Y2=0.0675
r4 21 1 3.14806 $w=1.3e-08 $l=1.35e-08 $layer=M1 $thickness=3.6e-08 $X=1.026 $Y=0.234 $X2=1.0395 $Y2=0.234
r5 19 1 6.58761 $w=1.3e-08 $l=2.83e-08 $layer=M1 $thickness=3.6e-08 $X=1.056 $Y=0.223 $X2=1.053 $Y2=0.1947
r6 19 8 6.58761 $w=1.3e-08 $l=2.83e-08 $layer=M1 $thickness=3.6e-08 $X=1.056 $Y=0.223 $X2=1.053 $Y2=0.2242
.ends PM_DFFHQNx1_ASAP7_75t_R%QN

.subckt PM_DFFHQNx1_ASAP7_75t_R%10 vss 11 23 24 30 4 2
c1 2 vss 0.0123f $X=0.9 $Y=0.135
r1 11 2 1.5 $w=1.3e-08 $l=1.35e-08 $layer=M1 $thickness=3.6e-08 $X=0.9 $Y=0.135 $X2=0.95 $Y2=0.135
r2 23 2 1.5 $w=1.3e-08 $l=1.35e-08 $layer=M1 $thickness=3.6e-08 $X=0.9 $Y=0.135 $X2=0.95 $Y2=0.135
r3 24 2 1.5 $w=1.3e-08 $l=1.35e-08 $layer=M1 $thickness=3.6e-08 $X=0.9 $Y=0.135 $X2=0.95 $Y2=0.135
r4 30 4 1.5 $w=1.3e-08 $l=1.35e-08 $layer=M1 $thickness=3.6e-08 $X=0.8 $Y=0.135 $X2=0.9 $Y2=0.135
r5 4 2 1.5 $w=1.3e-08 $l=1.35e-08 $layer=M1 $thickness=3.6e-08 $X=0.8 $Y=0.135 $X2=0.9 $Y2=0.135
.ends PM_DFFHQNx1_ASAP7_75t_R%10

.subckt DFFHQNx1_ASAP7_75t_R VSS VDD CLK D QN
NM0 VSS N_M0_g N_M0_s VSS nmos_rvt l=2e-08 nfin=2 $x=0.071 $y=0.027
NM10 N_M10_d N_M10_g VSS VSS nmos_rvt l=2e-08 nfin=1 $x=0.827 $y=0.027
NM11 N_M11_d N_M11_g VSS VSS nmos_rvt l=2e-08 nfin=3 $x=0.989 $y=0.027
NM12 N_M12_d N_M12_g N_M12_s VSS nmos_rvt l=2e-08 nfin=1 $x=1.043 $y=0.027
NM21 VDD N_M21_g N_M21_s VDD pmos_rvt l=2e-08 nfin=1 $x=0.773 $y=0.216
NM22 N_M22_d N_M22_g VDD VDD pmos_rvt l=2e-08 nfin=1 $x=0.827 $y=0.216
NM23 N_M23_d N_M23_g VDD VDD pmos_rvt l=2e-08 nfin=2 $x=0.989 $y=0.162
NM24 N_M24_d N_M24_g VDD VDD pmos_rvt l=2e-08 nfin=1 $x=1.043 $y=0.162
x_PM_DFFHQNx1_ASAP7_75t_R%QN vss QN N_M11_d N_M23_d N_M24_d N_M12_d N_QN_1 N_QN_8 PM_DFFHQNx1_ASAP7_75t_R%QN
x_PM_DFFHQNx1_ASAP7_75t_R%10 vss N_M10_d N_M22_d N_M11_g N_M23_g N_M24_g N_10_2 PM_DFFHQNx1_ASAP7_75t_R%10
cc_1 N_QN_1 N_10_2 0.000504075f $X=1.026 $Y=0.0675
cc_2 N_QN_8 N_10_2 0.00198518f $X=1.026 $Y=0.2025
.ends DFFHQNx1_ASAP7_75t_R
