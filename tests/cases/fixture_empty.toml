# configuration case whose library fixture is empty
name = "case"

[library]
fixture = """
"""
