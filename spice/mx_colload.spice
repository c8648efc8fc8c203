* mx_colload: the other 31 rows of a column
.subckt mx_colload VDD VSS COL SELX SELXB
* driven load row, at its reset level
* It is selected whenever row 0 is not, so the sink conducts in every slot and COL steps down
* from a reset level into row 0's slot.
xp1  VDD VSS VDD SELX SELXB COL mx_pixel
* idle rows
* Each row is its own instance, because copies made with m= share one mismatch draw.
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
* column wire estimate, on top of the pixels' own junctions
cwire COL VSS 2p
.ends mx_colload
