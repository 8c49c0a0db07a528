* LugVband lumped transformer

* two lossy coils, dots at P1 and S1
.subckt lvb_xfmr P1 P2 S1 S2 lp=100p ls=20p k=0.7 q=15 fq=60e9
L1 P1 pmid {lp}
R1 pmid P2 {2*3.14159265*fq*lp/q}
L2 S1 smid {ls}
R2 smid S2 {2*3.14159265*fq*ls/q}
K1 L1 L2 {k}
.ends lvb_xfmr
