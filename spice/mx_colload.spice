* mx_colload: the rest of one array column, as the row group's column sees it.
*   31 mx_pixel instances (repeated, no m=): rows 2..31 idle (SEL low, SELB high, INT at VDD),
*   and row 1, the driven load row (INT at VDD as a row at its reset level; SEL/SELB are the
*   ports SELX/SELXB, selected whenever row 0 is not, R10), so that the column steps down from
*   a reset level into row 0's slot and the column sink conducts in every slot.
*   The column wire: the specification's 2 pF, an estimated load lumped at COL; the select
*   junctions and overlaps of the 31 rows come on top of it from the pixels themselves.
* Ports: VDD VSS COL SELX SELXB

.subckt mx_colload VDD VSS COL SELX SELXB
* the driven load row
xp1  VDD VSS VDD SELX SELXB COL mx_pixel
* idle rows: select off, INT at VDD
xp2  VDD VSS VDD VSS VDD COL mx_pixel
xp3  VDD VSS VDD VSS VDD COL mx_pixel
xp4  VDD VSS VDD VSS VDD COL mx_pixel
xp5  VDD VSS VDD VSS VDD COL mx_pixel
xp6  VDD VSS VDD VSS VDD COL mx_pixel
xp7  VDD VSS VDD VSS VDD COL mx_pixel
xp8  VDD VSS VDD VSS VDD COL mx_pixel
xp9  VDD VSS VDD VSS VDD COL mx_pixel
xp10 VDD VSS VDD VSS VDD COL mx_pixel
xp11 VDD VSS VDD VSS VDD COL mx_pixel
xp12 VDD VSS VDD VSS VDD COL mx_pixel
xp13 VDD VSS VDD VSS VDD COL mx_pixel
xp14 VDD VSS VDD VSS VDD COL mx_pixel
xp15 VDD VSS VDD VSS VDD COL mx_pixel
xp16 VDD VSS VDD VSS VDD COL mx_pixel
xp17 VDD VSS VDD VSS VDD COL mx_pixel
xp18 VDD VSS VDD VSS VDD COL mx_pixel
xp19 VDD VSS VDD VSS VDD COL mx_pixel
xp20 VDD VSS VDD VSS VDD COL mx_pixel
xp21 VDD VSS VDD VSS VDD COL mx_pixel
xp22 VDD VSS VDD VSS VDD COL mx_pixel
xp23 VDD VSS VDD VSS VDD COL mx_pixel
xp24 VDD VSS VDD VSS VDD COL mx_pixel
xp25 VDD VSS VDD VSS VDD COL mx_pixel
xp26 VDD VSS VDD VSS VDD COL mx_pixel
xp27 VDD VSS VDD VSS VDD COL mx_pixel
xp28 VDD VSS VDD VSS VDD COL mx_pixel
xp29 VDD VSS VDD VSS VDD COL mx_pixel
xp30 VDD VSS VDD VSS VDD COL mx_pixel
xp31 VDD VSS VDD VSS VDD COL mx_pixel
* estimated column wire, 2 pF to VSS
cwire COL VSS 2p
.ends mx_colload
