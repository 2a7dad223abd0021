"""kimcoil: RF layout primitives for IHP SG13G2 (spirals, ground shields) and the LC VCO built from them."""


class KimcoilError(Exception):
    """A clear error about an input: the message names the file, field or line at fault."""
