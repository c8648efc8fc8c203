* mx_channel: inverting op-amp half, integrator and pixel of one channel
.subckt mx_channel VDD VSS VPOS VGMAX VMIR VCOM E INN COL SEL SELB RSTB RNG RNGB COMP COMPB
+ EHOLD
xota VDD VSS VMIR VCOM INN G VGMAX mx_ota_ihalf
xint VDD VSS VPOS VGMAX E G INT RSTB RNG RNGB COMP COMPB EHOLD mx_integ
xpix VDD VSS INT SEL SELB COL mx_pixel
* wire load estimates, for schematic runs only
cw_int INT VSS 3f
cw_g G VSS 4f
cw_e E VSS 8f
cw_col COL VSS 2f
.ends mx_channel
