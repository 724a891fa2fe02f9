"""Eqs. 1 to 5 of Purushothaman and Parikh (Section 2), for any resolution."""

from .topology import check_bits, check_vref


def bits(code, n_bits):
    return [(code >> i) & 1 for i in range(n_bits)]


def mkl(code, n_bits):
    """m, k and l of Eqs. 2 to 4: units on VREF, units on VSS, and units between TOP and V1."""
    n_bits = check_bits(n_bits)
    if not 0 <= code < 1 << n_bits:
        raise ValueError(f"code {code} is outside 0 to {(1 << n_bits) - 1}")
    d = bits(code, n_bits)
    sd = d[0]
    m = sum(2 ** (i - 1) * d[i] for i in range(1, n_bits))
    k = sum(2 ** (i - 1) * (1 - d[i]) for i in range(1, n_bits)) + (1 - d[0]) * (1 - sd)
    l = d[0] + d[0] * sd
    return m, k, l


def eq1(code, n_bits, vref=1.0):
    m, k, l = mkl(code, n_bits)
    vref = check_vref(vref)
    return vref * (2 * m + l * m + l) / (2 * (m + l + k) + l * (m + k))


def eq5(code, n_bits, vref=1.0):
    d = bits(code, check_bits(n_bits))
    vref = check_vref(vref)
    upper = sum(2 ** (i - 1) * d[i] for i in range(1, n_bits))
    return vref * upper / 2 ** (n_bits - 1) + vref * d[0] / (2 ** (n_bits - 1) * (1 + d[0]))
