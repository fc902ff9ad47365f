from .nfet_g5v0d10v5 import nfet_g5v0d10v5
from .pfet_g5v0d10v5 import pfet_g5v0d10v5
from .res_high_po import res_high_po
from .res_xhigh_po import res_xhigh_po
from .stack import stack

__all__ = ["nfet_g5v0d10v5", "pfet_g5v0d10v5", "res_high_po", "res_xhigh_po", "stack"]
