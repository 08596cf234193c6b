# -----------------------------------------------------------------------------
# netlist.py  numeric netlists from xschem output
# -----------------------------------------------------------------------------
import ast
import math
import operator
import re
from pathlib import Path

from . import kit, params


class NetlistError(Exception):
    pass


# ---- expression evaluation --------------------------------------------------

OPERATORS = {
    ast.Add: operator.add, ast.Sub: operator.sub, ast.Mult: operator.mul,
    ast.Div: operator.truediv, ast.Pow: operator.pow,
    ast.USub: operator.neg, ast.UAdd: operator.pos,
}
FUNCTIONS = {"int": lambda x: float(math.trunc(x)), "abs": abs, "sqrt": math.sqrt,
             "min": min, "max": max}


def evaluate(expression: str, names: dict[str, float]) -> float:
    """Evaluate a SPICE parameter expression with the names given, case-blind."""
    text = expression.strip().strip("'\"{}").replace("**", "^").replace("^", "**")
    try:
        tree = ast.parse(text, mode="eval")
    except SyntaxError:
        raise NetlistError(f"cannot read expression '{expression}'") from None

    def walk(node):
        if isinstance(node, ast.Expression):
            return walk(node.body)
        if isinstance(node, ast.Constant) and isinstance(node.value, (int, float)):
            return float(node.value)
        if isinstance(node, ast.Name):
            key = node.id.lower()
            if key not in names:
                raise NetlistError(f"unknown parameter '{node.id}' in '{expression}'")
            return names[key]
        if isinstance(node, ast.BinOp) and type(node.op) in OPERATORS:
            return OPERATORS[type(node.op)](walk(node.left), walk(node.right))
        if isinstance(node, ast.UnaryOp) and type(node.op) in OPERATORS:
            return OPERATORS[type(node.op)](walk(node.operand))
        if isinstance(node, ast.Call) and isinstance(node.func, ast.Name) and node.func.id in FUNCTIONS:
            return FUNCTIONS[node.func.id](*[walk(argument) for argument in node.args])
        raise NetlistError(f"unsupported term in '{expression}'")

    try:
        return walk(tree)
    except ZeroDivisionError:
        raise NetlistError(f"division by zero in '{expression}'") from None


def value_of(text: str, names: dict[str, float]) -> float:
    try:
        return params.number(text)
    except ValueError:
        return evaluate(text, names)


# ---- netlist rewriting ------------------------------------------------------

ASSIGNMENT = re.compile(r"""([A-Za-z_][\w]*)\s*=\s*('[^']*'|"[^"]*"|\{[^}]*\}|[^\s'"{}]+)""")


def logical_lines(text: str):
    """Join SPICE continuation lines, keeping the first line number of each."""
    joined: list[tuple[int, str]] = []
    for number_of_line, line in enumerate(text.splitlines(), start=1):
        if line.startswith("+") and joined:
            start, previous = joined[-1]
            joined[-1] = (start, previous + " " + line[1:].strip())
        else:
            joined.append((number_of_line, line))
    return joined


def subcircuit_names(text: str) -> set[str]:
    return {line.split()[1].lower() for _, line in logical_lines(text)
            if line.lower().startswith(".subckt") and len(line.split()) > 1}


def instance(line: str, where: str, values: dict[str, float], own: set[str]) -> str:
    first = ASSIGNMENT.search(line)
    head = line[: first.start()] if first else line
    tokens = head.split()
    if len(tokens) < 3:
        raise NetlistError(f"{where}: instance without nodes or model: '{line}'")
    model = tokens[-1].lower()
    assignments = ASSIGNMENT.findall(line[first.start():]) if first else []
    leftover = ASSIGNMENT.sub("", line[first.start():]).strip() if first else ""
    if leftover:
        raise NetlistError(f"{where}: unparsed text '{leftover}' on '{tokens[0]}'")

    if model in own:
        multiplied = [key for key, _ in assignments if key.lower() in ("m", "mult")]
        if multiplied:
            raise NetlistError(f"{where}: {tokens[0]} carries {multiplied[0]}= on the project's own "
                               f"subcircuit {model}; repeat the instance instead")
        return line

    try:
        limits = kit.device(model)
    except kit.KitError:
        raise NetlistError(f"{where}: {tokens[0]} uses '{tokens[-1]}', which is neither a kit device "
                           "nevsize knows nor a subcircuit of this netlist") from None

    # plain values first, then expressions that refer to them
    names = dict(values)
    resolved: dict[str, float] = {}
    pending = list(assignments)
    while pending:
        progress = False
        for key, text in list(pending):
            try:
                resolved[key] = value_of(text, names)
            except NetlistError as error:
                if "unknown parameter" not in str(error):
                    raise NetlistError(f"{where}: {tokens[0]} {key}: {error}") from None
                continue
            names[key.lower()] = resolved[key]
            pending.remove((key, text))
            progress = True
        if not progress:
            key, text = pending[0]
            try:
                value_of(text, names)
            except NetlistError as error:
                raise NetlistError(f"{where}: {tokens[0]} {key}: {error}") from None

    lower = {key.lower(): value for key, value in resolved.items()}
    axes = [("w", limits.w_min, limits.w_max), ("l", limits.l_min, limits.l_max)]
    if limits.kind == "resistor":
        # The kit subcircuit has no w parameter, so a W would stop ngspice.
        if "w" in lower:
            raise NetlistError(f"{where}: {tokens[0]} gives W on {limits.name}, whose width is fixed "
                               "by its name; give L alone")
        axes = axes[1:]
    for axis, low, high in axes:
        if axis not in lower:
            raise NetlistError(f"{where}: {tokens[0]} has no {axis.upper()}")
        if not low <= lower[axis] <= high:
            raise NetlistError(f"{where}: {tokens[0]} {axis.upper()}={params.format_number(lower[axis])} um "
                               f"is outside {low:g} to {high:g} um for {limits.name}")

    parts = " ".join(f"{key}={params.format_number(value)}" for key, value in resolved.items())
    return f"{' '.join(tokens)} {parts}"


def numeric(text: str, values: dict[str, float], source: str = "<netlist>") -> str:
    own = subcircuit_names(text)
    out = []
    for number_of_line, line in logical_lines(text):
        where = f"{source}:{number_of_line}"
        stripped = line.strip()
        if stripped[:1] in ("x", "X"):
            out.append(instance(stripped, where, values, own))
        elif stripped.lower().startswith(".param"):
            raise NetlistError(f"{where}: .param in a cell netlist; sizes belong in the parameter file")
        else:
            out.append(line)
    text_out = "\n".join(out) + "\n"
    if re.search(r"\{[^}]*\}", "\n".join(l for l in out if not l.lstrip().startswith("*"))):
        raise NetlistError(f"{source}: a parameter expression is left in the netlist")
    return text_out


def build(raw: str | Path, parameter_file: str | Path, output: str | Path) -> Path:
    raw, output = Path(raw), Path(output)
    if not raw.is_file():
        raise NetlistError(f"netlist not found: {raw}")
    values = params.read(parameter_file)
    text = numeric(raw.read_text(), values, str(raw))
    output.parent.mkdir(parents=True, exist_ok=True)
    output.write_text(text)
    return output
