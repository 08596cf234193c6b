# -----------------------------------------------------------------------------
# median.py  tanh model and saturation balance of the median cell
# -----------------------------------------------------------------------------
import math
from functools import lru_cache

import sympy
from scipy.optimize import brentq


class MedianError(Exception):
    pass


# ---- symbolic model ---------------------------------------------------------

vk, vo, gain, width, tail = sympy.symbols("v_k v_o A a I_s", real=True)
saturated = sympy.symbols("I_sat", real=True)


def cell_current(input_voltage=vk, output=vo):
    """Current a cell returns to OUT, Is tanh(A (vk - vo) / a), equation (3) with a preamplifier."""
    return tail * sympy.tanh(gain * (input_voltage - output) / width)


@lru_cache(maxsize=None)
def balance_solution():
    """OUT from the saturation balance: the balanced cell returns what the saturated cells leave over.

    The saturated cells are lumped into one current I_sat (section 2.1 of the
    reference paper), so the balanced cell must carry -I_sat.
    """
    equation = sympy.Eq(cell_current() + saturated, 0)
    sample = {vk: 1.0, gain: 3.0, width: 0.1, tail: 1.0, saturated: 0.3}
    # sympy returns one root per branch of the logarithm; only one is real.
    roots = [root for root in sympy.solve(equation, vo)
             if abs(sympy.im(sympy.N(root.subs(sample)))) < 1e-12]
    if len(roots) != 1:
        raise MedianError(f"the saturation balance gave {len(roots)} roots for OUT")
    return sympy.simplify(roots[0])


@lru_cache(maxsize=None)
def balance_function():
    return sympy.lambdify((vk, gain, width, tail, saturated), balance_solution(), "math")


def tie_offset(gain_value: float, width_value: float) -> float:
    """Distance of OUT from two tied inputs with the third input far away, a/A artanh(1/2)."""
    expression = balance_solution().subs({tail: 2 * tail, saturated: -tail})
    offset = sympy.expand_log(sympy.simplify(vk - expression), force=True)
    return float(abs(offset.subs({vk: 0.0, tail: 1.0, gain: gain_value, width: width_value})))


# ---- solvers ----------------------------------------------------------------

def currents(inputs, output: float, gain_value: float, width_value: float, tail_value: float = 1.0):
    return [tail_value * math.tanh(gain_value * (value - output) / width_value) for value in inputs]


def solve_numeric(inputs, gain_value: float, width_value: float) -> float:
    """OUT where the cell currents sum to zero, by bracketed root finding."""
    inputs = [float(value) for value in inputs]
    if len(inputs) % 2 != 1:
        raise MedianError("the median needs an odd number of inputs")
    span = width_value / gain_value * 20
    low, high = min(inputs) - span, max(inputs) + span
    return brentq(lambda output: sum(currents(inputs, output, gain_value, width_value)),
                  low, high, xtol=1e-12)


def solve_balance(inputs, gain_value: float, width_value: float, iterations: int = 50) -> float:
    """OUT from the closed-form balance, starting at the median and updating the saturated currents."""
    inputs = sorted(float(value) for value in inputs)
    if len(inputs) % 2 != 1:
        raise MedianError("the median needs an odd number of inputs")
    middle = len(inputs) // 2
    solution = balance_function()
    tied = [k for k, value in enumerate(inputs) if abs(value - inputs[middle]) < 1e-12]

    # Tied inputs balance together; the cells between count as one wider cell.
    weight = len(tied)
    others = [value for k, value in enumerate(inputs) if k not in tied]
    output = inputs[middle]
    for _ in range(iterations):
        rest = sum(currents(others, output, gain_value, width_value))
        share = rest / weight
        if abs(share) >= 1:
            raise MedianError(f"no balance: the other cells return {rest:.3g} Is to {weight} tied cells")
        updated = solution(inputs[middle], gain_value, width_value, 1.0, share)
        if abs(updated - output) < 1e-13:
            return updated
        output = updated
    return output


def median_error(inputs, gain_value: float, width_value: float) -> float:
    """Signed OUT - median of the ideal tanh cells."""
    ordered = sorted(inputs)
    return solve_numeric(inputs, gain_value, width_value) - ordered[len(ordered) // 2]
