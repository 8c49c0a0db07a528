* LugVband lumped coil

* series loss sets Q at 60 GHz
.subckt lvb_coil A B l=100p q=15 fq=60e9
L1 A mid {l}
R1 mid B {2*3.14159265*fq*l/q}
.ends lvb_coil
