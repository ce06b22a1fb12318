# configuration case with a two-line fixture
name = "case"

[library]
cells = ["mcml_buf_1"]
levels = {A = ["vdd - 0.4", "vdd"]}
fixture = """
xbias bias_iref bias_vdd VRFP VRFN bias_vdd VSS mcml_bias_1
xbiasref bias_iref bias_vdd VSS mcml_bias_reference vdd={vdd}
"""

[[cell]]
name = "mcml_bias_1"
fixture = """
xother VSS other
"""
