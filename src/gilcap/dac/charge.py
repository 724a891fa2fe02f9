"""Charge conservation on the floating nets of a capacitor array, carried from state to state.

A state is a switch position of every capacitor terminal. When the array moves to a new state,
each floating net of the new state holds the charge that its terminals held in the old one, as if
every switch that opens does so before any plate moves. The voltages of the floating nets then
follow from one linear solve, batched over samples and codes.
"""

import numpy as np

from .topology import VREF, check_vref


class ChargeError(ValueError):
    pass


class Solver:
    def __init__(self, array, values, vref=1.0):
        self.array = array
        self.values = np.asarray(values, dtype=float)
        if self.values.ndim != 2 or self.values.shape[1] != len(array.capacitors):
            raise ChargeError(f"values must be (samples, {len(array.capacitors)}), got {self.values.shape}")
        self.vref = check_vref(vref, ChargeError, positive=False)
        self.count = len(array.floating)
        self.rail_volts = np.zeros(self.count + 2)
        self.rail_volts[array.rails[VREF]] = self.vref

    def _onehot(self, nets, rails=False):
        """One-hot rows of the nets; rails get all zeros unless rails is set."""
        width = self.count + 2 if rails else self.count
        hot = np.zeros(nets.shape + (width,))
        keep = nets < width
        hot[np.nonzero(keep) + (nets[keep],)] = 1.0
        return hot

    def solve(self, nets, charge):
        """Voltages (samples, batch, floating) of the floating nets for given net charges."""
        hot = self._onehot(nets)
        across = hot[:, 0] - hot[:, 1]
        rail = np.where(nets < self.count, 0.0, self.rail_volts[np.minimum(nets, self.count + 1)])
        driven = hot[:, 0] * rail[:, 1, :, None] + hot[:, 1] * rail[:, 0, :, None]

        matrix = np.einsum("sc,cbi,cbj->sbij", self.values, across, across, optimize=True)
        rhs = charge + np.einsum("sc,cbi->sbi", self.values, driven, optimize=True)

        # a net that no terminal reaches in this state has no equation; pin it to 0 V
        idle = ~np.any(hot > 0, axis=(0, 1))
        if np.any(np.abs(charge[:, idle]) > 0):
            raise ChargeError("charge was left on a net that no capacitor reaches")
        matrix[:, idle[:, :, None] & np.eye(self.count, dtype=bool)[None]] = 1.0
        try:
            return np.linalg.solve(matrix, rhs[..., None])[..., 0]
        except np.linalg.LinAlgError:
            raise ChargeError("a floating net has no path to a driven plate") from None

    def carried(self, old, volts, new):
        """Charge of each floating net of a new state, from the plates' charges in the old one.

        A capacitor holds C (V(first) - V(second)) on its first terminal and the opposite on its
        second; each floating net of the new state sums the terminals that it now connects.
        """
        full = np.concatenate(
            [volts, np.broadcast_to(self.rail_volts[self.count:], volts.shape[:2] + (2,))], axis=2)
        wide = self._onehot(old, rails=True)
        across_old = np.einsum("sbn,cbn->sbc", full, wide[:, 0] - wide[:, 1], optimize=True)
        hot = self._onehot(new)
        return np.einsum("sc,sbc,cbn->sbn", self.values, across_old, hot[:, 0] - hot[:, 1], optimize=True)

    def run(self, states, injected=None):
        """Voltages (samples, batch, floating) after each state of a sequence.

        states is a list of net tables (capacitors, 2, batch). A state with every terminal on a rail
        is a reset. injected maps a floating net to the charge, in C0 times volts, that its reset
        switch leaves on it when it opens; it is put on that net's parasitic capacitor, so it
        follows the plate wherever the next state connects it.
        """
        if not states:
            raise ChargeError("no states to run")
        samples = self.values.shape[0]
        batch = states[0].shape[2]
        shape = (len(self.array.capacitors), 2, batch)
        extra = self._injection(injected, samples)
        old = None
        results = []
        for nets in states:
            if nets.shape != shape:
                raise ChargeError(f"state table has shape {nets.shape}, expected {shape}")
            if old is None:
                charge = np.zeros((samples, batch, self.count))
            else:
                charge = self.carried(old, volts, nets)
                if extra is not None:
                    after_reset = np.all(old >= self.count, axis=(0, 1))
                    landing = self._onehot(nets[:, 0])[:, after_reset]
                    charge[:, after_reset] += np.einsum("sc,cbn->sbn", extra, landing)
            volts = self.solve(nets, charge)
            old = nets
            results.append(volts)
        return results

    def _injection(self, injected, samples):
        if not injected:
            return None
        extra = np.zeros((samples, len(self.array.capacitors)))
        for net, charge in injected.items():
            if net not in self.array.injection:
                raise ChargeError(f"no reset switch on net {net!r}: use {', '.join(self.array.injection)}")
            charge = np.asarray(charge, dtype=float)
            if not np.all(np.isfinite(charge)):
                raise ChargeError(f"injected charge on {net} is not finite")
            extra[:, self.array.names.index(self.array.injection[net])] += charge
        return extra
