"""Figures read from the kit's model files, where ngspice does not apply them itself."""

import ast
import operator
import os
import re
from pathlib import Path


class KitError(RuntimeError):
    """A model file that we can't read as expected."""


def combined_library():
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise KitError("PDK_ROOT is not set")
    path = Path(root) / "sky130A" / "libs.tech" / "combined" / "sky130.lib.spice"
    if not path.is_file():
        raise KitError(f"{path} is missing")
    return path


def resistor_models():
    path = combined_library().parent / "continuous" / "models_resistors.spice"
    if not path.is_file():
        raise KitError(f"{path} is missing")
    return path


def logical_lines(text):
    """Lines with '+' continuations joined and comments dropped."""
    lines = []
    for raw in text.splitlines():
        line = raw.split(";", 1)[0].strip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line)
    return lines


ASSIGNMENT = r"(\w+)\s*=\s*(\{[^{}]*\}|[^\s{}=]+)"


def read_card(text, model):
    """tc1, tc2 and tnom of one resistor model card, as the expressions written there."""
    cards = [match.group(1) for line in logical_lines(text)
             if (match := re.match(rf"\.model\s+{model}\s+r\b(.*)$", line, re.IGNORECASE))]
    if len(cards) != 1:
        raise KitError(f"expected one '.model {model} r' line, found {len(cards)}")
    values = {name.lower(): value for name, value in re.findall(ASSIGNMENT, cards[0])}
    missing = [name for name in ("tc1", "tc2", "tnom") if name not in values]
    if missing:
        raise KitError(f"'.model {model}' has no {', '.join(missing)}: {cards[0]}")
    return {name: values[name] for name in ("tc1", "tc2", "tnom")}


OPERATORS = {ast.Add: operator.add, ast.Sub: operator.sub, ast.Mult: operator.mul, ast.Div: operator.truediv,
             ast.Pow: operator.pow, ast.USub: operator.neg, ast.UAdd: operator.pos}


def evaluate(expression, names):
    """A SPICE parameter expression. GAUSS and AGAUSS give their nominal value, the first argument."""
    text = expression.replace("{", " ").replace("}", " ").strip().lower()
    try:
        tree = ast.parse(text, mode="eval")
    except SyntaxError as error:
        raise KitError(f"can't read expression {expression!r}") from error

    def value(node):
        if isinstance(node, ast.Expression):
            return value(node.body)
        if isinstance(node, ast.Constant) and isinstance(node.value, (int, float)):
            return float(node.value)
        if isinstance(node, ast.Name):
            if node.id not in names:
                raise KitError(f"{node.id} in {expression!r} is not defined")
            return names[node.id]
        if isinstance(node, ast.BinOp) and type(node.op) in OPERATORS:
            return OPERATORS[type(node.op)](value(node.left), value(node.right))
        if isinstance(node, ast.UnaryOp) and type(node.op) in OPERATORS:
            return OPERATORS[type(node.op)](value(node.operand))
        if isinstance(node, ast.Call) and isinstance(node.func, ast.Name) and node.func.id in ("gauss", "agauss") and node.args:
            return value(node.args[0])
        raise KitError(f"can't evaluate {ast.unparse(node)!r} in {expression!r}")

    return value(tree)


def file_parameters(text):
    """{name: expression} of a model file's .param lines outside its subcircuits."""
    expressions, depth = {}, 0
    for line in logical_lines(text):
        keyword, rest = (line.lower().split(None, 1) + [""])[:2]
        depth += (keyword == ".subckt") - (keyword == ".ends")
        if keyword != ".param" or depth:
            continue
        pairs = re.findall(ASSIGNMENT, rest)
        if not pairs or re.sub(ASSIGNMENT, "", rest).strip():
            raise KitError(f"can't read {line!r}")
        for name, expression in pairs:
            if name in expressions:
                raise KitError(f".param {name} is set twice")
            expressions[name] = expression
    return expressions


def section(library, name):
    """The lines of one .lib section, each .include naming its file by the path beside the library."""
    text = Path(library).read_text()
    found = re.search(rf"^\.lib\s+{name}\s*$(.*?)^\.endl\s+{name}\b", text, re.MULTILINE | re.DOTALL | re.IGNORECASE)
    if not found:
        raise KitError(f"{library} has no section {name}")
    lines = []
    for line in logical_lines(found.group(1)):
        words = line.split(None, 1)
        if words[0].lower() == ".include":
            path = Path(library).parent / words[1].strip("'\" ")
            line = f".include {path}"
        lines.append(line)
    return lines


def section_parameter(library, section_name, name):
    """A .param of one .lib section, found in the section or the files it includes, evaluated there."""
    names, includes = {}, []
    for line in section(library, section_name):
        words = line.split(None, 1)
        if words[0].lower() == ".param":
            key, _, expression = words[1].partition("=")
            names[key.strip().lower()] = evaluate(expression, names)
        elif words[0].lower() == ".include":
            includes.append(Path(words[1]))
    for path in includes:
        for line in logical_lines(path.read_text()):
            match = re.match(rf"\.param\s+{name}\s*=\s*(.*)$", line, re.IGNORECASE)
            if match:
                return evaluate(match.group(1), names)
    raise KitError(f"no .param {name} in section {section_name} of {library} or its includes")


def xhigh_po_card_tc(section="tt"):
    """(tc1, tc2, tnom) of res_xhigh_po's body at one corner of the combined library."""
    library = combined_library()
    card = read_card(resistor_models().read_text(), "resbody")
    sheet = "sw_sky130_fd_pr__res_xhigh_po_rs"
    names = {sheet: section_parameter(library, section, sheet)}
    return tuple(evaluate(card[key], names) for key in ("tc1", "tc2", "tnom"))


def card_tc(text, model):
    """(tc1, tc2, tnom) of a resistor card whose expressions name .param lines of its own file."""
    card = read_card(text, model)
    expressions = file_parameters(text)
    used = {name for key in card for name in re.findall(r"(?<![\w.])[a-z_]\w*", card[key].lower())}
    names = {name: evaluate(expressions[name], {}) for name in used if name in expressions}
    return tuple(evaluate(card[key], names) for key in ("tc1", "tc2", "tnom"))


def high_po_card_tc():
    """(tc1, tc2, tnom) of res_high_po's body. The card names file-level parameters, so no corner enters."""
    return card_tc(resistor_models().read_text(), "rbody_model")
