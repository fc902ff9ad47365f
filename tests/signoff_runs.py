import re
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from levrik.bias import benches, spice

ROOT = Path(__file__).resolve().parent.parent


# A deck's own line for the kit's library, which signoff replaces with its header
KIT_LIBRARY = re.compile(r"^[ \t]*\.lib[ \t]+\S*sky130\.lib\.spice[ \t]+\S+[ \t]*$", re.IGNORECASE | re.MULTILINE)
# An include of a file beside the deck, which signoff reads from the deck's folder
OWN_INCLUDE = re.compile(r"^([ \t]*\.include[ \t]+)(?![/$])(\S+)", re.IGNORECASE | re.MULTILINE)


def header(corner="tt", temp=27, vdd=3.3, seed=None):
    """The models, temperature and supply that signoff puts ahead of every bench. A seed draws one mismatch
    sample from the corner's mismatch section."""
    models = spice.models(corner, mismatch=seed is not None)
    if seed is not None:
        models += f"\n.option seed={seed}"
    return f"{models}\n.temp {temp}\n.param vdd={vdd}\n"


def deck(bench, cells, corner="tt", temp=27, vdd=3.3, seed=None):
    """A bench deck of benches/ as signoff runs it: its title, the header, the cells' netlist, then the rest of
    the deck less its own kit library line, and with the files that it includes from beside it found there."""
    title, body = (ROOT / "benches" / bench).read_text().split("\n", 1)
    body = OWN_INCLUDE.sub(lambda match: f"{match[1]}{ROOT / 'benches' / match[2]}", KIT_LIBRARY.sub("", body))
    return f"{title}\n{header(corner, temp, vdd, seed)}{cells}\n{body}"


def simulate(folder, decks):
    """{name: output} of decks run two at a time, each in a folder of its own."""
    with ThreadPoolExecutor(max_workers=2) as pool:
        outputs = pool.map(lambda name: spice.run(folder / name, name, decks[name]), decks)
        return dict(zip(decks, outputs))


def failures(folder, decks, figures=None):
    """{name: ngspice's error} of decks run two at a time that must fail, or "no error" for one that ran and
    printed the figures that figures names for it."""
    def failure(name):
        try:
            output = spice.run(folder / name, name, decks[name])
            if figures:
                spice.values(output, figures[name])
        except spice.SimulationError as error:
            return str(error)
        return "no error"

    with ThreadPoolExecutor(max_workers=2) as pool:
        return dict(zip(decks, pool.map(failure, decks)))


def command_environment(folder, netlist, corner="tt", temp=27, vdd=3.3):
    """The variables with which signoff starts a command bench, with the header written into folder."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "header.spice").write_text(header(corner, temp, vdd))
    return {"SIGNOFF_HEADER": str(folder / "header.spice"), "SIGNOFF_NETLIST": str(netlist),
            "SIGNOFF_DIR": str(folder), "SIGNOFF_CORNER": corner, "SIGNOFF_PROCESS": corner,
            "SIGNOFF_TEMP": str(temp), "SIGNOFF_VDD": str(vdd), "SIGNOFF_SEED": ""}


def figures_of(name, folder, netlist, **conditions):
    """{figure: [values]} of one command called without main's printing, so that two can run at once."""
    run = benches.settings(command_environment(folder, netlist, **conditions))
    figures = {}
    for key, value in benches.COMMANDS[name](run):
        figures.setdefault(key, []).append(value)
    return figures
