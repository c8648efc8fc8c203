* mx_channel: op-amp half, integrator and pixel
.subckt mx_channel VDD VSS VPOS VGMAX VMIR VCOM E INN COL SEL SELB RSTB RNG RNGB COMP COMPB
+ EHOLD
xota VDD VSS VMIR VCOM INN G VGMAX mx_ota_ihalf
xint VDD VSS VPOS VGMAX E G INT RSTB RNG RNGB COMP COMPB EHOLD mx_integ
xpix VDD VSS INT SEL SELB COL mx_pixel
* wire load estimates from the drawn group's extraction, for schematic runs only
cw_int INT VSS 33.5f
cw_g G VSS 68f
cw_e E VSS 30f
cw_inn INN VSS 30f
cw_col COL VSS 13f
.ends mx_channel
