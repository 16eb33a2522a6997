* kit-cell bench test case: two small cells in the kit's CDL form

.SUBCKT case_inv_1 A VGND VNB VPB VPWR Y
*.PININFO A:I VGND:I VNB:I VPB:I VPWR:I Y:O
MMN0 Y A VGND VNB nfet_01v8 m=1 w=0.65 l=0.15 mult=1 sa=0.265
+ sb=0.265 sd=0.28 topography=normal area=0.063 perim=1.14
MMP0 Y A VPWR VPB pfet_01v8_hvt m=1 w=1.0 l=0.15 mult=1
+ sa=0.265 sb=0.265 sd=0.28 topography=normal area=0.063 perim=1.14
.ENDS case_inv_1

.SUBCKT case_nand2_1 A B VGND VNB VPB VPWR Y
*.PININFO A:I B:I VGND:I VNB:I VPB:I VPWR:I Y:O
MMN0 Y A n1 VNB nfet_01v8 m=1 w=0.65 l=0.15
MMN1 n1 B VGND VNB nfet_01v8 m=1 w=0.65 l=0.15
MMP0 Y A VPWR VPB pfet_01v8_hvt m=1 w=1.0 l=0.15
MMP1 Y B VPWR VPB pfet_01v8_hvt m=1 w=1.0 l=0.15
.ENDS case_nand2_1
