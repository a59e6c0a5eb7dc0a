* bench fixture: pin drive and the divider-input pair

.subckt fixture vdd vtune_src vref_src en_bias_in en_h_in en_l_in en_if_in
+ vtune vref ibias en_bias en_h en_l en_if if_p if_n

* logic and divider supplies of their own, so their current stays out of the macro's
vlogic vdd_logic 0 {vdd}
vdivider vdd_div 0 {vdd}

rtune vtune_src vtune 100
rref vref_src vref 1k
cref vref 0 10p

* 20 uA reference with 1 Mohm beside it
iref vdd ibias 20u
rref_shunt vdd ibias 1meg

* enables from kit buffers on their own supply
xbuf_bias en_bias_in 0 0 vdd_logic vdd_logic en_bias sky130_fd_sc_hd__buf_2
xbuf_h en_h_in 0 0 vdd_logic vdd_logic en_h sky130_fd_sc_hd__buf_2
xbuf_l en_l_in 0 0 vdd_logic vdd_logic en_l sky130_fd_sc_hd__buf_2
xbuf_if en_if_in 0 0 vdd_logic vdd_logic en_if sky130_fd_sc_hd__buf_2

* divider-input pair on its own supply
xdiv_p drain_n if_p div_s 0 sky130_fd_pr__nfet_01v8 l=0.15 w=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725
xdiv_n drain_p if_n div_s 0 sky130_fd_pr__nfet_01v8 l=0.15 w=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725
rdiv_p vdd_div drain_p 1k
rdiv_n vdd_div drain_n 1k
idiv div_s 0 0.5m

.ends fixture
