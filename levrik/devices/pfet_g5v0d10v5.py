from . import mos


def pfet_g5v0d10v5(w, l, nf=1, dummies=0, gate="top", tap=True, name=None):
    """A 5 V PMOS of nf fingers of w by l um, dummies full fingers a side, in its own n-well with an n-tap strip."""
    return mos.draw("p", w, l, nf, dummies, gate, tap, name)
