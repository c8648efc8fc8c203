model readout: follower and CDS at stepped INT swings
.include $SIGNOFF_HEADER
.include $SIGNOFF_NETLIST
.include $ROOT/spice/mx_colload.spice
.option num_threads=1 reltol=1e-4 klu
.tran 0.5n $TSTOP 0 10n

vdd  vdd 0 {vdd}
vpos vpos_s 0 0.9
rpos vpos_s vpos 100
xref vdd 0 vpos nb_tail nb_col nb_casc nb_cds vcl vgmax mx_ref

* row 0's INT on the range's capacitance, set through a transmission gate
* INT floats from before SEL rises until each slot's reset, so that the follower's turn-on kicks
* it as in the channel.
vint p_int 0 pwl($INT_PWL)
xmrstp int rstb p_int vdd sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmrstn int rst  p_int 0   sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
cint int 0 $C_INT
xpix vdd 0 int sel selb col mx_pixel

xcol vdd 0 col clamp clampb vcl nb_col nb_casc nb_cds out mx_column
xld  vdd 0 col selx selxb mx_colload
cload out 0 1p

* row 0 and the driven load row take turns, slot by slot
vsel  p_sel  0 pwl($SEL_PWL)
vselx p_selx 0 pwl($SELX_PWL)
vclp  p_clp  0 pwl($CLAMP_PWL)
vrst  p_rst  0 pwl($RSTB_PWL)
xbsel   p_sel  0 0 vdd vdd sel    sky130_fd_sc_hd__buf_2
xbselb  p_sel  0 0 vdd vdd selb   sky130_fd_sc_hd__inv_2
xbselx  p_selx 0 0 vdd vdd selx   sky130_fd_sc_hd__buf_2
xbselxb p_selx 0 0 vdd vdd selxb  sky130_fd_sc_hd__inv_2
xbclp   p_clp  0 0 vdd vdd clamp  sky130_fd_sc_hd__buf_4
xbrst   p_rst  0 0 vdd vdd rstb   sky130_fd_sc_hd__buf_2
xbrstn  p_rst  0 0 vdd vdd rst    sky130_fd_sc_hd__inv_2
xbclpb  p_clp  0 0 vdd vdd clampb sky130_fd_sc_hd__inv_4

.save v(out) v(int) v(sel) v(clamp) v(rstb)

.control
set wr_vecnames
set wr_singlescale
run
wrdata readout.txt v(out) v(int) v(sel) v(clamp) v(rstb)
.endc
.end
