* mx_group: one Mourix row group, four channels around one shared op-amp half
* (hand-written level above the leaves). The non-inverting half (M1 diode, M2, tail M3)
* is shared; each channel holds its inverting half (M4, M5). Each channel's electrode E
* is its op-amp's inverting input. Four repeated instances, no m=.
* Wire loads of the shared nets are estimates (plain capacitors, commented) until the
* group is drawn: VMIR and VCOM run across the four channel columns (~180 um met2).
.subckt mx_group VDD VSS VPOS VGMAX NB_TAIL E0 E1 E2 E3 COL0 COL1 COL2 COL3 SEL SELB RSTB
+ RNG RNGB COMP COMPB EHOLD
xnh VDD VSS VPOS NB_TAIL VMIR VCOM mx_ota_nhalf
xch0 VDD VSS VPOS VGMAX VMIR VCOM E0 E0 COL0 SEL SELB RSTB RNG RNGB COMP COMPB EHOLD mx_channel
xch1 VDD VSS VPOS VGMAX VMIR VCOM E1 E1 COL1 SEL SELB RSTB RNG RNGB COMP COMPB EHOLD mx_channel
xch2 VDD VSS VPOS VGMAX VMIR VCOM E2 E2 COL2 SEL SELB RSTB RNG RNGB COMP COMPB EHOLD mx_channel
xch3 VDD VSS VPOS VGMAX VMIR VCOM E3 E3 COL3 SEL SELB RSTB RNG RNGB COMP COMPB EHOLD mx_channel
* estimated wire loads (to VSS)
* VMIR: M1 gate-drain to the four M4 gates, ~180 um met2
cw_vmir VMIR VSS 15f
* VCOM: tail drain to M2 and the four M5 sources, ~180 um met2
cw_vcom VCOM VSS 15f
* VPOS, VGMAX: distribution to the four channels, ~200 um met3
cw_vpos VPOS VSS 20f
cw_vgmax VGMAX VSS 15f
.ends mx_group
