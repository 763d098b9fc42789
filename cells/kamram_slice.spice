* ---------------------------------------------------------------------------
* kamram_slice.spice : one bit's column slice, four rows
* ---------------------------------------------------------------------------

.subckt kamram_slice BL0 BLB0 BL1 BLB1 BL2 BLB2 BL3 BLB3
+ WL0_0 WL0_1 WL0_2 WL0_3 WL1_0 WL1_1 WL1_2 WL1_3 WL2_0 WL2_1 WL2_2 WL2_3 WL3_0 WL3_1 WL3_2 WL3_3
+ PCH_N0 PCH_N1 PCH_N2 PCH_N3 PCHD_N SEL0 SEL1 SEL2 SEL3 SELN0 SELN1 SELN2 SELN3 DIN WREN WRENN SAE SAOUT
+ VVDD VDD VSSA VSS

* cells, row by pair, each pair on its own word line
xcell0_0 BL0 BLB0 WL0_0 VDD VSSA VSS kamram_bitcell
xcell0_1 BL1 BLB1 WL0_1 VDD VSSA VSS kamram_bitcell
xcell0_2 BL2 BLB2 WL0_2 VDD VSSA VSS kamram_bitcell
xcell0_3 BL3 BLB3 WL0_3 VDD VSSA VSS kamram_bitcell
xcell1_0 BL0 BLB0 WL1_0 VDD VSSA VSS kamram_bitcell
xcell1_1 BL1 BLB1 WL1_1 VDD VSSA VSS kamram_bitcell
xcell1_2 BL2 BLB2 WL1_2 VDD VSSA VSS kamram_bitcell
xcell1_3 BL3 BLB3 WL1_3 VDD VSSA VSS kamram_bitcell
xcell2_0 BL0 BLB0 WL2_0 VDD VSSA VSS kamram_bitcell
xcell2_1 BL1 BLB1 WL2_1 VDD VSSA VSS kamram_bitcell
xcell2_2 BL2 BLB2 WL2_2 VDD VSSA VSS kamram_bitcell
xcell2_3 BL3 BLB3 WL2_3 VDD VSSA VSS kamram_bitcell
xcell3_0 BL0 BLB0 WL3_0 VDD VSSA VSS kamram_bitcell
xcell3_1 BL1 BLB1 WL3_1 VDD VSSA VSS kamram_bitcell
xcell3_2 BL2 BLB2 WL3_2 VDD VSSA VSS kamram_bitcell
xcell3_3 BL3 BLB3 WL3_3 VDD VSSA VSS kamram_bitcell

* bitline and data-line precharge, each pair on its own gate line
xprecharge0 BL0 BLB0 PCH_N0 VDD kamram_precharge
xprecharge1 BL1 BLB1 PCH_N1 VDD kamram_precharge
xprecharge2 BL2 BLB2 PCH_N2 VDD kamram_precharge
xprecharge3 BL3 BLB3 PCH_N3 VDD kamram_precharge
xprecharge_data DL DLB PCHD_N VDD kamram_precharge

* column mux, write driver, sense amplifier
xmux BL0 BLB0 BL1 BLB1 BL2 BLB2 BL3 BLB3 DL DLB SEL0 SEL1 SEL2 SEL3 SELN0 SELN1 SELN2 SELN3 VDD VSS kamram_colmux
xwrite DIN WREN WRENN DL DLB VVDD VDD VSS kamram_wdriver
xsense DL DLB SAE SAOUT VVDD VDD VSS kamram_senseamp

.ends kamram_slice
