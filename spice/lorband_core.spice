* the drawn core: the six leaf cells and the nets between them, as LVS holds the top cell to it

.subckt lorband_core vdd vss vtune vref ibias en_bias en_h en_l en_if if_p if_n tank_h_p tank_h_n tank_l_p tank_l_n
xbias vdd vss ibias en_bias vref ib_h ib_l ib_split ib_mix ib_if vbias_h vbias_l bias
xsplit vdd vss ib_split en_bias vtune vref vtune_l vtune_l split
xvcoh vdd vss ib_h en_h vtune vbias_h tank_h_p tank_h_n vco_core_h
xvcol vdd vss ib_l en_l vtune_l vbias_l tank_l_p tank_l_n vco_core_l
xmixer vdd vss ib_mix en_if tank_h_p tank_h_n tank_l_p tank_l_n mix_p mix_n mixer
xifbuf vdd vss ib_if en_if mix_p mix_n if_p if_n ifbuf
.ends lorband_core
