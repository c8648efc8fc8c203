* mx_column: one column's read-out below the row group: the column sink and the CDS stage on COL.
*   mx_colsrc: cascoded NMOS sink, 8 units of NB_COL (16 uA tt, >= 13 uA slow_cold), NB_CASC its
*   cascode gate; mx_cds: C_C from COL, clamp to VCL, auto-zeroed amplifier to OUT (load outside).
* Ports: VDD VSS COL CLAMP CLAMPB VCL NB_COL NB_CASC NB_CDS OUT

.subckt mx_column VDD VSS COL CLAMP CLAMPB VCL NB_COL NB_CASC NB_CDS OUT
xsrc COL NB_COL NB_CASC VSS mx_colsrc
xcds VDD VSS COL CLAMP CLAMPB VCL NB_CDS OUT mx_cds
.ends mx_column
