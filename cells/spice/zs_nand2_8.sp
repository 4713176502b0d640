* zs_nand2_8: 2-input NAND, drive 8 (each device of the 1x cell with m = 8)
.subckt zs_nand2_8 A B VGND VNB VPB VPWR Y
XMNA Y A n1 VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.1885 as=0.09425 pd=1.88 ps=0.94 m=8
XMNB n1 B VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.09425 as=0.1885 pd=0.94 ps=1.88 m=8
XMPA Y A VPWR VPB sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=8
XMPB Y B VPWR VPB sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=8
.ends zs_nand2_8
