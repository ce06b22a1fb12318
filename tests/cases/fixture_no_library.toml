# configuration case with no library table
name = "case"
fixture = """
xbias VRFP VRFN VSS mcml_bias_1
"""
