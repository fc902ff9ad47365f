from .nfet_g5v0d10v5 import nfet_g5v0d10v5
from .pfet_g5v0d10v5 import pfet_g5v0d10v5

__all__ = ["nfet_g5v0d10v5", "pfet_g5v0d10v5"]
