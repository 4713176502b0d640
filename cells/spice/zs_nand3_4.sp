* zs_nand3_4: 3-input NAND, drive 4 (each device of the 1x cell with m = 4)
.subckt zs_nand3_4 A B C VGND VNB VPB VPWR Y
XMNA Y A n1 VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.1885 as=0.09425 pd=1.88 ps=0.94 m=4
XMNB n1 B n2 VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.09425 as=0.09425 pd=0.94 ps=0.94 m=4
XMNC n2 C VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.09425 as=0.1885 pd=0.94 ps=1.88 m=4
XMPA Y A VPWR VPB sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=4
XMPB Y B VPWR VPB sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=4
XMPC Y C VPWR VPB sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=4
.ends zs_nand3_4
