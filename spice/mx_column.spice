* mx_column: column sink and CDS stage
.subckt mx_column VDD VSS COL CLAMP CLAMPB VCL NB_COL NB_CASC NB_CDS OUT
xsrc COL NB_COL NB_CASC VSS mx_colsrc
xcds VDD VSS COL CLAMP CLAMPB VCL NB_CDS OUT mx_cds
.ends mx_column
