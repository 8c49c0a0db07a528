* LugVband ground network

* the core's grounds joined outside it
* The joins between the stage meshes are drawn in the cell lvb_joins beside
* the core, and the returns through the plates, meshes and frames in the core
* itself. Le's cold end, stage 1's bypass and the input pad's ground land on
* GIN, whose plate joins G1 at Cd1's frame. Between the rows the return runs
* under each channel on the mesh and the frame top, so the interstage loops
* close through it. The output pad's ground lands on GOUT, which a TopMetal1
* bar down the right edge joins to stage 3's landing. The two ports' loops
* share no link. scale multiplies every link.
.subckt lvb_ground GIN G1 G2 G3 GOUT GT2 GT3 VSS scale=1

* input loop to stage 1
* GIN_G1: TopMetal1, 18.80 um long, 15.97 um wide
LGIN_G1 GIN G1 {5.625p*scale}

* supply's ground
* VSS_G1: Metal2, 0.30 um long, 8.17 um wide
LVSS_G1 VSS G1 {0.008p*scale}

* stage 1 to stage 2, under channel 1
* G1_CHANNEL: Metal2+Metal3+Metal5, 21.10 um long, 3.60 um wide
LG1_CHANNEL G1 g1_channel {11.314p*scale}
* G1_G2: Metal2, 0.30 um long, 8.17 um wide
LG1_G2 g1_channel G2 {0.008p*scale}

* stage 2 to stage 3, under channel 2 and across the VB3 feed
* G2_CHANNEL: Metal2+Metal5, 23.80 um long, 3.60 um wide
LG2_CHANNEL G2 g2_channel {13.767p*scale}
* G2_G3: Metal5, 3.90 um long, 2.80 um wide
LG2_G3 g2_channel G3 {1.239p*scale}

* bypass plates of stages 2 and 3, down to their frames and up the meshes
* GT2: TopMetal1, 11.25 um long, 16.99 um wide
LGT2 GT2 gt2_frame {2.459p*scale}
* GT2_MESH: Metal2, 11.60 um long, 22.50 um wide
LGT2_MESH gt2_frame G2 {2.362p*scale}
* GT3: TopMetal1, 11.25 um long, 18.12 um wide
LGT3 GT3 gt3_frame {2.379p*scale}
* GT3_MESH: Metal2, 11.60 um long, 19.75 um wide
LGT3_MESH gt3_frame G3 {2.541p*scale}

* output, down the right edge
* G3OUT: Metal2+Metal5, 24.40 um long, 3.60 um wide
LG3OUT G3 g3_landing {14.229p*scale}
* G3_GOUT: TopMetal1, 13.30 um long, 10.00 um wide
LG3_GOUT g3_landing GOUT {4.077p*scale}

.ends lvb_ground
