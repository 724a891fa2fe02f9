"""Pelgrom estimate of a differential pair's offset from the kit's threshold mismatch model."""

import ast
import math
import re

from .kits import KitError

_UNSIGNED = r"(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
_NUMBER = r"[-+]?" + _UNSIGNED
_SUFFIXES = {"meg": 1e6, "t": 1e12, "g": 1e9, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15}

# The draw of agauss() is a name of its own in the evaluated expression.
_DRAW = "agauss_draw"


class MismatchModelError(ValueError):
    """A model file that is missing, or whose threshold mismatch cannot be read."""


def threshold_coefficient(kit):
    """A_VT of the core nmos in mV·um, the number that the kit's mismatch file states."""
    source = _source(kit)
    return _coefficient(_read(kit, source["file"]), source["parameter"]) * 1e3


def threshold_sigma_mv(kit, w, l):
    """Sigma of the threshold of one device of width w and length l (um), from its model's delvto.

    sky130A's delvto multiplies the coefficient by factors of the device's width and length, which
    this evaluates; ihp-sg13g2's is the plain coefficient over sqrt(W L). The other mismatch terms of
    ihp-sg13g2 (current factor, width and length) are left out.
    """
    source = _source(kit)
    scale = 1e-6 / source["length_unit_m"]
    names = {key.lower(): float(value) for key, value in source["parameters"].items()}
    names[source["parameter"].lower()] = threshold_coefficient(kit) * 1e-3
    assignments, delvto = _subcircuit(_read(kit, source["model"]), source["subcircuit"])
    names |= {"w": w * scale, "l": l * scale}
    for name, expression in assignments.items():
        names.setdefault(name, expression)

    # delvto is linear in the draw in both kits; anything else would make the difference below wrong.
    low, middle, high = (_evaluate(delvto, names | {_DRAW: draw}) for draw in (-1.0, 0.0, 1.0))
    if not math.isclose(high - middle, middle - low, rel_tol=1e-9, abs_tol=1e-15):
        raise MismatchModelError(f"delvto of {source['subcircuit']} is not linear in its random draw")
    sigma = abs(high - middle) * 1e3
    if not sigma > 0:
        raise MismatchModelError(f"delvto of {source['subcircuit']} has no spread")
    return sigma


def effective_coefficient(kit, w, l):
    """A_VT in mV·um that the model gives a device of this width and length (um)."""
    return threshold_sigma_mv(kit, w, l) * math.sqrt(w * l)


def pair_offset_sigma_mv(kit, w, l, fingers):
    """sqrt(2) A_VT / sqrt(W L) for a pair of total width w a side, in fingers of w / fingers."""
    if fingers < 1 or w <= 0 or l <= 0:
        raise ValueError(f"no pair of w = {w}, l = {l}, fingers = {fingers}")
    return math.sqrt(2) * effective_coefficient(kit, w / fingers, l) / math.sqrt(w * l)


def _source(kit):
    try:
        return kit.raw["nmos_mismatch"]
    except KeyError:
        raise MismatchModelError(f"{kit.name} names no nmos_mismatch model") from None


def _read(kit, relative):
    try:
        path = kit.root / relative
    except KitError as error:
        raise MismatchModelError(str(error)) from None
    try:
        return path.read_text(errors="replace")
    except OSError as error:
        raise MismatchModelError(f"cannot read {path}: {error.strerror}") from None


def _coefficient(text, parameter):
    name = re.escape(parameter)
    found = re.findall(rf"(?im)^\s*(?:\.param\s+|\+\s*){name}\s*=\s*(\S+?)\s*(?:;.*)?$", text)
    if len(found) != 1:
        raise MismatchModelError(f"{parameter} is set {len(found)} times, not once")
    if not re.fullmatch(_NUMBER, found[0]):
        raise MismatchModelError(f"{parameter} = {found[0]} is not a plain number")
    value = float(found[0])
    if not value > 0:
        raise MismatchModelError(f"{parameter} = {value} is no spread")
    return value


def _statements(text, subcircuit):
    match = re.search(rf"(?ims)^\.subckt\s+{re.escape(subcircuit)}(?=\s).*?^\.ends\b", text)
    if not match:
        raise MismatchModelError(f"there is no subcircuit {subcircuit}")
    statements = []
    for line in match[0].splitlines():
        line = line.strip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+") and statements:
            statements[-1] += " " + line[1:]
        else:
            statements.append(line)
    return statements


def _subcircuit(text, subcircuit):
    """({name: expression} of its header and .param lines, the one delvto expression of its devices)."""
    pair = r"(\w+)\s*=\s*(\{[^{}]*\}|'[^']*'|[^\s{}']+)"
    assignments, delvto = {}, set()
    for statement in _statements(text, subcircuit):
        found = re.findall(pair, statement)
        if statement.lower().startswith((".subckt", ".param")):
            assignments |= {name.lower(): value.strip("{}'") for name, value in found}
        else:
            delvto |= {"".join(value.strip("{}'").split()) for name, value in found if name.lower() == "delvto"}
    if len(delvto) != 1:
        raise MismatchModelError(f"{subcircuit} gives its devices {len(delvto)} different delvto expressions, not one")
    return assignments, delvto.pop()


def _python(expression):
    """A SPICE expression as Python: lower case, unit suffixes as factors, a ? b : c as a conditional."""
    text = expression.lower()
    text = re.sub(rf"(?<![\w.])({_UNSIGNED})(meg|[tgkmunpf])(?![\w(])",
                  lambda match: f"({match[1]}*{_SUFFIXES[match[2]]!r})", text)
    ternary = re.compile(r"\(([^()?:]+)\?([^()?:]+):([^()?:]+)\)")
    while ternary.search(text):
        text = ternary.sub(r"((\2) if (\1) else (\3))", text)
    if "?" in text:
        raise MismatchModelError(f"cannot read the conditional in {expression}")
    return text


def _evaluate(expression, names, depth=0):
    if depth > 20:
        raise MismatchModelError(f"the parameters of {expression} refer to each other without end")
    if isinstance(expression, float):
        return expression
    try:
        tree = ast.parse(_python(expression), mode="eval")
    except SyntaxError:
        raise MismatchModelError(f"cannot read the expression {expression}") from None

    def value(node):
        match node:
            case ast.Expression(body=body):
                return value(body)
            case ast.Constant(value=number) if isinstance(number, (int, float)):
                return float(number)
            case ast.Name(id=name) if name in names:
                return _evaluate(names[name], names, depth + 1)
            case ast.Name(id=name):
                raise MismatchModelError(f"{expression} uses {name}, which is not known")
            case ast.UnaryOp(op=ast.USub(), operand=operand):
                return -value(operand)
            case ast.UnaryOp(op=ast.UAdd(), operand=operand):
                return value(operand)
            case ast.BinOp(left=left, op=op, right=right):
                operations = {ast.Add: lambda a, b: a + b, ast.Sub: lambda a, b: a - b, ast.Mult: lambda a, b: a * b,
                              ast.Div: lambda a, b: a / b, ast.Pow: lambda a, b: a ** b}
                if type(op) not in operations:
                    raise MismatchModelError(f"cannot evaluate {expression}")
                return operations[type(op)](value(left), value(right))
            case ast.Compare(left=left, ops=[op], comparators=[right]):
                tests = {ast.Eq: lambda a, b: a == b, ast.NotEq: lambda a, b: a != b, ast.Lt: lambda a, b: a < b,
                         ast.Gt: lambda a, b: a > b, ast.LtE: lambda a, b: a <= b, ast.GtE: lambda a, b: a >= b}
                if type(op) not in tests:
                    raise MismatchModelError(f"cannot evaluate {expression}")
                return float(tests[type(op)](value(left), value(right)))
            case ast.IfExp(test=test, body=body, orelse=orelse):
                return value(body) if value(test) else value(orelse)
            case ast.Call(func=ast.Name(id="sqrt"), args=[argument], keywords=[]):
                return math.sqrt(value(argument))
            case ast.Call(func=ast.Name(id="agauss"), args=[nominal, spread, sigmas], keywords=[]):
                # agauss(nominal, spread, n): a Gaussian of sigma spread / n about nominal
                count = value(sigmas)
                return value(nominal) + (value(spread) / count * names[_DRAW] if count else 0.0)
        raise MismatchModelError(f"cannot evaluate {expression}")

    try:
        return value(tree)
    except MismatchModelError:
        raise
    except (ZeroDivisionError, ValueError, OverflowError) as error:
        raise MismatchModelError(f"cannot evaluate {expression}: {error}") from None
