"""The capacitor arrays of the DAC as data: capacitors, nets and switch positions for every code."""

import math
from dataclasses import dataclass
from numbers import Real

import numpy as np

BITS = tuple(range(4, 11))

# floating nets of the proposed array, then the two rails
TOP, V1, PLATE_A = "TOP", "V1", "A"
VSS, VREF = "VSS", "VREF"

# gate nets of the D(0) switches. The non-overlapping pair drives Sd1 from its true output and
# C_T's VSS NMOS from its complement, so C_T's bottom plate is never left floating.
CONTROLS = {"sd": "D0", "pair": "D0"}


class TopologyError(ValueError):
    pass


@dataclass(frozen=True)
class Capacitor:
    name: str
    units: int
    role: str


def check_bits(n_bits, accepted=BITS):
    if isinstance(n_bits, bool) or not isinstance(n_bits, (int, np.integer)) or n_bits not in accepted:
        raise TopologyError(f"resolution {n_bits!r} is not supported: use {accepted[0]} to {accepted[-1]} bits")
    return int(n_bits)


def check_vref(vref, error=TopologyError, positive=True):
    """VREF in volts as a float, refused with the given error unless it is a finite number and, where
    asked, above zero."""
    kind = "a positive number" if positive else "a finite number"
    if isinstance(vref, bool) or not isinstance(vref, Real) or not math.isfinite(vref) or (positive and vref <= 0):
        raise error(f"VREF must be {kind} of volts, got {vref!r}")
    return float(vref)


def _net_value(net, d0):
    if net == "D0":
        return d0
    if net == VSS:
        return np.zeros_like(d0)
    if net == "VDD":
        return np.ones_like(d0)
    raise TopologyError(f"control net {net!r} is not D0, VSS or VDD")


class Array:
    """A capacitor array with a fixed set of floating nets.

    Capacitances are in units of C0. Each capacitor has a first and a second terminal, and
    nets(codes, reset) tells the net of each terminal for a batch of codes, as integer indices:
    floating nets first, then VSS and VREF.
    """

    kind = ""
    floating = ()
    injection = {}
    accepted = BITS

    def __init__(self, n_bits):
        self.n_bits = check_bits(n_bits, self.accepted)
        self.capacitors = tuple(self._capacitors())
        self.names = tuple(cap.name for cap in self.capacitors)

    @property
    def codes(self):
        return 1 << self.n_bits

    @property
    def rails(self):
        return {VSS: len(self.floating), VREF: len(self.floating) + 1}

    def index(self, net):
        if net in self.floating:
            return self.floating.index(net)
        return self.rails[net]

    def total_units(self):
        return sum(cap.units for cap in self.capacitors)

    def nominal(self):
        return {cap.name: float(cap.units) for cap in self.capacitors}

    def values(self, given=None):
        """Capacitor values as an array (samples, capacitors) from a dict of scalars or sample arrays."""
        given = dict(given or {})
        unknown = set(given) - set(self.names)
        if unknown:
            raise TopologyError(f"{self.kind} array has no capacitor {', '.join(sorted(unknown))}")
        columns = []
        for cap in self.capacitors:
            value = np.atleast_1d(np.asarray(given.get(cap.name, cap.units), dtype=float))
            if value.ndim != 1 or not np.all(np.isfinite(value)) or np.any(value < 0):
                raise TopologyError(f"capacitor {cap.name} must be finite and not negative, got {value}")
            columns.append(value)
        samples = max(len(column) for column in columns)
        if any(len(column) not in (1, samples) for column in columns):
            raise TopologyError("capacitor values have different numbers of samples")
        return np.stack([np.broadcast_to(column, (samples,)) for column in columns], axis=1)

    def check_codes(self, codes):
        codes = np.atleast_1d(np.asarray(codes))
        if codes.dtype.kind not in "iu" or np.any(codes < 0) or np.any(codes >= self.codes):
            raise TopologyError(f"codes must be whole numbers from 0 to {self.codes - 1}")
        return codes.astype(np.int64)

    def nets(self, codes, reset=False):
        codes = self.check_codes(codes)
        table = np.empty((len(self.capacitors), 2, len(codes)), dtype=np.int64)
        if reset:
            table[:] = self.rails[VSS]
            return table
        for row, (first, second) in enumerate(self._terminals(codes)):
            table[row, 0] = first
            table[row, 1] = second
        return table

    def bit(self, codes, i):
        return (codes >> i) & 1

    def driven(self, codes, i):
        """The bottom-plate net of a binary group driven by bit i."""
        return np.where(self.bit(codes, i) == 1, self.rails[VREF], self.rails[VSS])

    def fixed(self, codes, net):
        return np.full(len(codes), self.index(net), dtype=np.int64)


class ProposedArray(Array):
    """The reduced-capacitance array: an N-1 bit binary array on TOP, C_T and C_A on TOP, and
    C_B and C_C on the second floating net V1. Sd ties C_A's bottom plate to V1 and Sd1 ties
    C_T's bottom plate to V1, both when D(0) is 1.

    Besides the parasitics to VSS, the wiring couples the floating nets to plates that move with
    the code. P_X_Y joins X and Y, where a capacitor's name stands for its bottom plate, so P_V1_C3
    joins V1 and C3's bottom plate and P_CA_CB joins C_A's bottom plate and C_B's (VREF).
    """

    kind = "proposed"
    floating = (TOP, V1, PLATE_A)
    injection = {TOP: "P_TOP", V1: "P_V1", PLATE_A: "P_A"}

    def binary_bits(self):
        return range(1, self.n_bits)

    def _capacitors(self):
        # binary groups
        for bit in self.binary_bits():
            yield Capacitor(f"C{bit}", 2 ** (bit - 1), "binary")

        # the three units in place of the MSB capacitor, and C_C
        yield Capacitor("CT", 1, "ct")
        yield Capacitor("CA", 1, "ca")
        yield Capacitor("CB", 1, "cb")
        yield Capacitor("CC", 1, "cc")

        # parasitics to VSS, zero unless given
        yield Capacitor("P_TOP", 0, "parasitic")
        yield Capacitor("P_V1", 0, "parasitic")
        yield Capacitor("P_A", 0, "parasitic")
        yield Capacitor("P_CT", 0, "parasitic")

        # couplings, zero unless given
        for name in self.coupling_names():
            yield Capacitor(name, 0, "coupling")

    def coupling_names(self):
        binary = [f"C{bit}" for bit in self.binary_bits()]
        names = ["P_TOP_V1", "P_TOP_CB", "P_CA_V1", "P_CA_CT", "P_CA_CB", "P_CT_V1"]
        return names + [f"P_{net}_{plate}" for net in ("V1", "CA", "CT") for plate in binary]

    def switches(self, codes):
        """(sd, sd1, ct_vss) closed as 0/1 arrays for a batch of codes."""
        d0 = self.bit(codes, 0)
        sd = _net_value(CONTROLS["sd"], d0)
        pair = _net_value(CONTROLS["pair"], d0)
        return sd, pair, 1 - pair

    def _terminals(self, codes):
        top, v1, plate_a = (self.fixed(codes, net) for net in self.floating)
        vss, vref = self.fixed(codes, VSS), self.fixed(codes, VREF)
        sd, sd1, ct_vss = self.switches(codes)
        ct_bottom = np.where(sd1 == 1, v1, np.where(ct_vss == 1, vss, -1))
        if np.any(ct_bottom < 0):
            raise TopologyError("C_T's bottom plate floats: neither Sd1 nor its VSS NMOS is closed")
        ca_bottom = np.where(sd == 1, v1, plate_a)

        for bit in self.binary_bits():
            yield top, self.driven(codes, bit)
        yield top, ct_bottom
        yield top, ca_bottom
        yield v1, vref
        yield v1, vss
        yield top, vss
        yield v1, vss
        yield ca_bottom, vss
        yield ct_bottom, vss

        # couplings in the order of coupling_names
        yield top, v1
        yield top, vref
        yield ca_bottom, v1
        yield ca_bottom, ct_bottom
        yield ca_bottom, vref
        yield ct_bottom, v1
        for bottom in (v1, ca_bottom, ct_bottom):
            for bit in self.binary_bits():
                yield bottom, self.driven(codes, bit)


class ConventionalArray(Array):
    """The binary-weighted array of 2^N units: bit i drives 2^i units, and one unit sits on VSS.
    It is a reference for the proposed array, so it also takes fewer bits."""

    kind = "conventional"
    accepted = tuple(range(1, BITS[-1] + 1))
    floating = (TOP,)
    injection = {TOP: "P_TOP"}

    def _capacitors(self):
        for bit in range(self.n_bits):
            yield Capacitor(f"C{bit}", 2 ** bit, "binary")
        yield Capacitor("CTERM", 1, "termination")
        yield Capacitor("P_TOP", 0, "parasitic")

    def _terminals(self, codes):
        top, vss = self.fixed(codes, TOP), self.fixed(codes, VSS)
        for bit in range(self.n_bits):
            yield top, self.driven(codes, bit)
        yield top, vss
        yield top, vss


ARRAYS = {"proposed": ProposedArray, "conventional": ConventionalArray}


def make_array(kind, n_bits):
    if kind not in ARRAYS:
        raise TopologyError(f"unknown array {kind!r}: use {', '.join(ARRAYS)}")
    return ARRAYS[kind](n_bits)
