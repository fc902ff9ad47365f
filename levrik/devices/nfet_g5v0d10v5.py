from . import mos


def nfet_g5v0d10v5(w, l, nf=1, dummies=0, gate="top", tap=True, name=None):
    """A 5 V NMOS of nf fingers of w by l um, dummies full fingers a side, in HVI with its p-tap strip."""
    return mos.draw("n", w, l, nf, dummies, gate, tap, name)
