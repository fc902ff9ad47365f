from pathlib import Path

from levrik.bias import benches, spice

ROOT = Path(__file__).resolve().parent.parent


def header(corner="tt", temp=27, vdd=3.3):
    """The models, temperature and supply that signoff puts ahead of every bench."""
    return f"{spice.models(corner)}\n.temp {temp}\n.param vdd={vdd}\n"


def deck(bench, cells, corner="tt", temp=27, vdd=3.3):
    """A bench deck of benches/ as signoff runs it: its title, the header, the cells' netlist, then the rest of
    the deck."""
    title, body = (ROOT / "benches" / bench).read_text().split("\n", 1)
    return f"{title}\n{header(corner, temp, vdd)}{cells}\n{body}"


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
