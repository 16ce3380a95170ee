* Lumped inductor with Q of 10
.subckt ind_q10 p n l=10n fq=915e6
* series loss for Q = 10 at fq
L1 p mid {l}
R1 mid n {2*3.14159265*fq*l/10}
.ends ind_q10
