* Small schematics for the output-stage trace

.SUBCKT INVx1_CASE A Y VDD VSS
MM0 Y A VSS VSS nmos_rvt w=81.0n l=20n nfin=3
MM1 Y A VDD VDD pmos_rvt w=54.0n l=20n nfin=2
.ENDS

.SUBCKT INVP_CASE A Y VDD VSS
MM0 Y A VSS VSS nmos_rvt w=54.0n l=20n nfin=2
MM1 Y A VDD VDD pmos_rvt w=81.0n l=20n nfin=3
.ENDS

.SUBCKT FINGERS_CASE A Y VDD VSS
MM0 Y A VSS VSS nmos_rvt w=54.0n l=20n nfin=2
MM1 VSS A Y VSS nmos_rvt w=27.0n l=20n nfin=1
MM2 Y A VDD VDD pmos_rvt w=81.0n l=20n nfin=3
.ENDS

.SUBCKT NONFIN_CASE A Y VDD VSS
MM0 Y A VSS VSS nmos_rvt w=81.0n l=20n
MM1 Y A VDD VDD pmos_rvt w=81.0n l=20n nfin=3
.ENDS

.SUBCKT SHORTLINE_CASE A Y VDD VSS
MM0 Y A VSS
MM1 Y A VDD VDD pmos_rvt w=81.0n l=20n nfin=3
.ENDS

.SUBCKT NAND_CASE A B Y VDD VSS
MM0 Y A mid VSS nmos_rvt w=81.0n l=20n nfin=3
MM1 mid B VSS VSS nmos_rvt w=81.0n l=20n nfin=3
MM2 Y A VDD VDD pmos_rvt w=81.0n l=20n nfin=3
MM3 Y B VDD VDD pmos_rvt w=81.0n l=20n nfin=3
.ENDS

.SUBCKT PASS_CASE A EN Y VDD VSS
MM0 an A VSS VSS nmos_rvt w=81.0n l=20n nfin=3
MM1 an A VDD VDD pmos_rvt w=81.0n l=20n nfin=3
MM2 Y EN an VSS nmos_rvt w=81.0n l=20n nfin=3
.ENDS

.SUBCKT TWOOUT_CASE A Y Z VDD VSS
MM0 Y A VSS VSS nmos_rvt w=81.0n l=20n nfin=3
MM1 Y A VDD VDD pmos_rvt w=81.0n l=20n nfin=3
MM2 Z A VSS VSS nmos_rvt w=81.0n l=20n nfin=3
MM3 Z A VDD VDD pmos_rvt w=81.0n l=20n nfin=3
.ENDS

.SUBCKT EMPTY_CASE A Y VDD VSS
.ENDS
