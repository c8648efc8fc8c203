* mx_colload: the other 31 rows of a column
.subckt mx_colload VDD VSS COL SELX SELXB
* driven load row, at its reset level
* It is selected whenever row 0 is not, so the sink conducts in every slot and COL steps down
* from a reset level into row 0's slot.
xp1  VDD VSS VDD SELX SELXB COL mx_pixel
* idle rows
xidle VDD VSS VDD VSS VDD COL mx_pixel_x30
* column wire estimate, on top of the pixels' own junctions
cwire COL VSS 2p
.ends mx_colload
