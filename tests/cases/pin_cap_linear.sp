* DFFHQNx1_ASAP7_75t_R stand-in with linear input capacitors, QN held at VDD
.subckt DFFHQNx1_ASAP7_75t_R VSS VDD CLK D QN
cclk CLK VSS 0.4f
cd D VSS 0.5f
rqn QN VDD 1k
.ends
