# configuration case whose library has no fixture
name = "case"

[library]
cells = ["mcml_buf_1"]

[[cell]]
name = "mcml_bias_1"
fixture = """
xother VSS other
"""
