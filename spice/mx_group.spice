* mx_group: four channels around the shared op-amp half
.subckt mx_group VDD VSS VPOS VGMAX NB_TAIL E0 E1 E2 E3 INN0 INN1 INN2 INN3 COL0 COL1 COL2
+ COL3 SEL SELB RSTB RNG RNGB COMP COMPB EHOLD
* E0..E3 and INN0..INN3 are joined by the level above, so that a bench can open each loop.
xnh VDD VSS VPOS NB_TAIL VMIR VCOM mx_ota_nhalf
xch0 VDD VSS VPOS VGMAX VMIR VCOM E0 INN0 COL0 SEL SELB RSTB RNG RNGB COMP COMPB EHOLD mx_channel
xch1 VDD VSS VPOS VGMAX VMIR VCOM E1 INN1 COL1 SEL SELB RSTB RNG RNGB COMP COMPB EHOLD mx_channel
xch2 VDD VSS VPOS VGMAX VMIR VCOM E2 INN2 COL2 SEL SELB RSTB RNG RNGB COMP COMPB EHOLD mx_channel
xch3 VDD VSS VPOS VGMAX VMIR VCOM E3 INN3 COL3 SEL SELB RSTB RNG RNGB COMP COMPB EHOLD mx_channel
* wire load estimates from the drawn group's extraction, for schematic runs only
cw_vmir VMIR VSS 40f
cw_vcom VCOM VSS 37f
cw_vpos VPOS VSS 66f
cw_vgmax VGMAX VSS 44f
cw_nbtail NB_TAIL VSS 8f
cw_sel SEL VSS 31f
cw_selb SELB VSS 29f
cw_rstb RSTB VSS 26f
cw_rng RNG VSS 25f
cw_rngb RNGB VSS 28f
cw_comp COMP VSS 23f
cw_compb COMPB VSS 23f
cw_ehold EHOLD VSS 21f
.ends mx_group
