mixer conversion gain on the cell alone, into the IF buffer's input pair
vsupply vdd 0 {vdd}

* 20 uA reference with 1 Mohm beside it
iref vdd ib 20u
rref_shunt vdd ib 1meg

* enable from a kit buffer on its own supply
vlogic vdd_logic 0 {vdd}
ven en_in 0 {vdd}
xbuf_en en_in 0 0 vdd_logic vdd_logic en sky130_fd_sc_hd__buf_2

* LO from VCO_H and RF from VCO_L, both centred on vdd like their tanks
vlo_p lo_p_src 0 sin({vdd} 0.6 2.8g 0 0 0)
vlo_n lo_n_src 0 sin({vdd} 0.6 2.8g 0 0 180)
rlo_p lo_p_src lo_p 50
rlo_n lo_n_src lo_n 50
vrf_p rf_p_src 0 sin({vdd} 10m 2.1g 0 0 0)
vrf_n rf_n_src 0 sin({vdd} 10m 2.1g 0 0 180)
rrf_p rf_p_src rf_p 50
rrf_n rf_n_src rf_n 50

xdut vdd 0 ib en lo_p lo_n rf_p rf_n out_p out_n mixer

* IF buffer input stage: its pair, load resistors and neutralising capacitors, ideal tail
xinp buf_n out_p buf_s 0 sky130_fd_pr__nfet_01v8 l=0.2 w=96 nf=12 ad=13.92 as=16.24 pd=99.48 ps=116.06
xinn buf_p out_n buf_s 0 sky130_fd_pr__nfet_01v8 l=0.2 w=96 nf=12 ad=13.92 as=16.24 pd=99.48 ps=116.06
xrp buf_p vdd 0 sky130_fd_pr__res_high_po w=5.73 l=8.25
xrn buf_n vdd 0 sky130_fd_pr__res_high_po w=5.73 l=8.25
xcnp out_p buf_p sky130_fd_pr__cap_mim_m3_1 w=3.5 l=3.5
xcnn out_n buf_n sky130_fd_pr__cap_mim_m3_1 w=3.5 l=3.5
ibuf buf_s 0 3m

.control
set wr_singlescale
set wr_vecnames
save v(rf_p) v(rf_n) v(out_p) v(out_n)
tran 2p 20n 0 5p
wrdata mixer_cell v(rf_p) v(rf_n) v(out_p) v(out_n)
.endc
.end
