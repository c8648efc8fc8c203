* mx_group: one row group, four channels around the shared op-amp half
* E0..E3 (electrodes) and INN0..INN3 (op-amp inputs) are joined by the level above.
.subckt mx_group VDD VSS VPOS VGMAX NB_TAIL E0 E1 E2 E3 INN0 INN1 INN2 INN3 COL0 COL1 COL2
+ COL3 SEL SELB RSTB RNG RNGB COMP COMPB EHOLD
xnh VDD VSS VPOS NB_TAIL VMIR VCOM mx_ota_nhalf
xch0 VDD VSS VPOS VGMAX VMIR VCOM E0 INN0 COL0 SEL SELB RSTB RNG RNGB COMP COMPB EHOLD mx_channel
xch1 VDD VSS VPOS VGMAX VMIR VCOM E1 INN1 COL1 SEL SELB RSTB RNG RNGB COMP COMPB EHOLD mx_channel
xch2 VDD VSS VPOS VGMAX VMIR VCOM E2 INN2 COL2 SEL SELB RSTB RNG RNGB COMP COMPB EHOLD mx_channel
xch3 VDD VSS VPOS VGMAX VMIR VCOM E3 INN3 COL3 SEL SELB RSTB RNG RNGB COMP COMPB EHOLD mx_channel
* wire load estimates, for schematic runs only
cw_vmir VMIR VSS 15f
cw_vcom VCOM VSS 15f
cw_vpos VPOS VSS 20f
cw_vgmax VGMAX VSS 15f
.ends mx_group
