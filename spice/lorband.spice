* lorband equivalent-VCO macro, top level above the leaf cells

.include spice/coil.spice
.include spice/vco_h.spice
.include spice/vco_l.spice

.subckt lorband vdd vss vtune vref ibias en_bias en_h en_l en_if if_p if_n

xbias vdd vss ibias en_bias vref ib_h ib_l ib_split ib_mix ib_if vbias_h vbias_l bias
xsplit vdd vss ib_split en_bias vtune vref vtune_l vtune_l split
xvcoh vdd vss ib_h en_h vtune vbias_h tank_h_p tank_h_n vco_h
xvcol vdd vss ib_l en_l vtune_l vbias_l tank_l_p tank_l_n vco_l
xmixer vdd vss ib_mix en_if tank_h_p tank_h_n tank_l_p tank_l_n mix_p mix_n mixer
xifbuf vdd vss ib_if en_if mix_p mix_n if_p if_n ifbuf

* estimated wire loads between blocks, from the planned floorplan
cw_tank_h_p tank_h_p vss 15f
cw_tank_h_n tank_h_n vss 15f
cw_tank_l_p tank_l_p vss 25f
cw_tank_l_n tank_l_n vss 25f
cw_mix_p mix_p vss 10f
cw_mix_n mix_n vss 10f
cw_if_p if_p vss 20f
cw_if_n if_n vss 20f
cw_vtune_l vtune_l vss 20f
cw_vbias_h vbias_h vss 10f
cw_vbias_l vbias_l vss 10f

.ends lorband
