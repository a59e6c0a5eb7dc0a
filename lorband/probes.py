GATES = [
    ("xdut.xvcoh.xcore.gate_p", "xdut.vbias_h", "h"),
    ("xdut.xvcoh.xcore.gate_n", "xdut.vbias_h", "h"),
    ("xdut.xvcol.xcore.gate_p", "xdut.vbias_l", "l"),
    ("xdut.xvcol.xcore.gate_n", "xdut.vbias_l", "l"),
]

# terminals of every thin-oxide device that sees a tank swing; a body tied to its source is not listed again
STRESS_DEVICES = {
    "vco_h pair": ["xdut.tank_h_p", "xdut.tank_h_n", "xdut.xvcoh.xcore.src"],
    "vco_h varactor p": ["xdut.xvcoh.xcore.sd", "xdut.xvcoh.xcore.gate_p", "0"],
    "vco_h varactor n": ["xdut.xvcoh.xcore.sd", "xdut.xvcoh.xcore.gate_n", "0"],
    "vco_l pair": ["xdut.tank_l_p", "xdut.tank_l_n", "xdut.xvcol.xcore.src"],
    "vco_l varactor p": ["xdut.xvcol.xcore.sd", "xdut.xvcol.xcore.gate_p", "0"],
    "vco_l varactor n": ["xdut.xvcol.xcore.sd", "xdut.xvcol.xcore.gate_n", "0"],
    "mixer quad 1": ["xdut.xmixer.drain_p", "xdut.tank_h_p", "xdut.xmixer.source_p"],
    "mixer quad 2": ["xdut.xmixer.drain_n", "xdut.tank_h_n", "xdut.xmixer.source_p"],
    "mixer quad 3": ["xdut.xmixer.drain_n", "xdut.tank_h_p", "xdut.xmixer.source_n"],
    "mixer quad 4": ["xdut.xmixer.drain_p", "xdut.tank_h_n", "xdut.xmixer.source_n"],
    "mixer rf p": ["xdut.xmixer.source_p", "xdut.xmixer.gate_p", "xdut.xmixer.tail", "0"],
    "mixer rf n": ["xdut.xmixer.source_n", "xdut.xmixer.gate_n", "xdut.xmixer.tail", "0"],
}
