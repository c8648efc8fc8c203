* mx_channel: one channel of the Mourix row group (hand-written level above the leaves).
* Inverting op-amp half + integrator + pixel. E is the electrode; INN is the op-amp's
* inverting input, tied to E by mx_group (a separate port only so that a loop bench can
* break the regulation loop there with a probe). Leaves: build/xschem/<cell>.spice.
* Wire loads are estimates for a 40 um x 60 um channel column until the group is drawn
* (plain capacitors, commented; the drawn group replaces them by its extraction).
.subckt mx_channel VDD VSS VPOS VGMAX VMIR VCOM E INN COL SEL SELB RSTB RNG RNGB COMP COMPB
+ EHOLD
xota VDD VSS VMIR VCOM INN G mx_ota_ihalf
xint VDD VSS VPOS VGMAX E G INT RSTB RNG RNGB COMP COMPB EHOLD mx_integ
xpix VDD VSS INT SEL SELB COL mx_pixel
* estimated wire loads (to VSS)
* INT: M9 drain - Cint - reset and range switches - follower gate, ~30 um met1/met2
cw_int INT VSS 3f
* G: M4/M5 drains - M9 gate - Cc plates - clamp, ~40 um met1/met2
cw_g G VSS 4f
* E: op-amp input - M9 source - Cc0 - switches - electrode via, ~60 um met2/met3
cw_e E VSS 8f
* COL inside the channel (select to the column line), ~20 um met2
cw_col COL VSS 2f
.ends mx_channel
