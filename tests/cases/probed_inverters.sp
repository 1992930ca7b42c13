* inverters that write_probed_netlist must refuse
.subckt INV_EXTRA_PORT VSS VDD A Y B
M0 Y A VSS VSS nmos_rvt L=2e-08 W=8.1e-08 nfin=3
M1 Y A VDD VDD pmos_rvt L=2e-08 W=8.1e-08 nfin=3
.ends
.subckt INV_SOURCE_OFF_RAIL VSS VDD A Y
M0 Y A N_s VSS nmos_rvt L=2e-08 W=8.1e-08 nfin=3
M1 Y A VDD VDD pmos_rvt L=2e-08 W=8.1e-08 nfin=3
.ends
.subckt INV_GOOD VSS VDD A Y
M0 Y A VSS VSS nmos_rvt L=2e-08 W=8.1e-08 nfin=3
M1 Y A VDD VDD pmos_rvt L=2e-08 W=8.1e-08 nfin=3
.ends
