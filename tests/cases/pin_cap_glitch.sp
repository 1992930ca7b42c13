* DFFHQNx1_ASAP7_75t_R stand-in whose QN falls while D is high and recovers when D falls
.subckt DFFHQNx1_ASAP7_75t_R VSS VDD CLK D QN
cclk CLK VSS 0.4f
cd D VSS 0.5f
eqn QN VSS VDD D 1
.ends
