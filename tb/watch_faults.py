"""Faults applied to the plant after DONE for the link watch's cases of tb/test_logic.py, and the
link watch's register map (rtl/rx_regs.sv, rtl/link_watch.sv).

The hooks wrap one plant instance (model/plant.py's Plant, unchanged): they replace two of its
bound methods on that instance only, so every other case and the model itself are untouched.
  - the transmitter's rate (TxRate): the plant's transmitter runs at 8 GBd exactly and its
    reference at (1 + ppm 1e-6) GHz; TxRate plays the waveform at the transmitter's time
        t_tx(t) = t + phi(t),  phi' = delta(t)                                        [T]
    (delta the transmitter's offset from 8 GBd, piecewise constant between set_ppm calls, phi
    continuous), so that a step or a ramp of the transmitter's frequency keeps its phase.
    The transmitter's offset from the reference is (1 + delta) / (1 + ppm 1e-6) - 1.
  - a stuck threshold (StuckThreshold): slicer k's DAC holds one code whatever the logic writes.
"""

# the link watch's registers (rtl/rx_regs.sv; rtl/README.md)
REG_ALARM = 0x25       # sticky alarms after DONE, cleared by writing 1s (bits below)
REG_THRW = 0x26        # the threshold watch's flags: [7:0] density of slicer k, [15:8] bubble of pair (k, k+1)
REG_INTEGPK = 0x27     # the largest |CDR integral| seen since DONE (LSB 2^-12 code a vote)
REG_SLIPPK = 0x28      # the largest window's slips since DONE (rtl/link_watch.sv)
A_LOCK, A_BEAT, A_SLIP, A_DENSITY, A_BUBBLE, A_WATCH, A_REF, A_EYE = 1, 2, 4, 8, 16, 32, 64, 128
A_LINK = A_LOCK | A_BEAT | A_SLIP | A_DENSITY | A_BUBBLE | A_EYE   # link_watch's own alarms (ALARM[4:0], [7])
WINDOW_WORDS = 256     # the threshold watch's window (rtl/link_watch.sv WindowWords)


class TxRate:
    """The plant's transmitter offset from 8 GBd by delta (set_ppm), phase-continuous [T]."""

    def __init__(self, plant, ppm=0.0):
        self.plant = plant
        self._v_at = plant._v_at            # the plant's own bound method
        self.t_anchor_s = 0.0
        self.phi_anchor_s = 0.0
        self.delta = ppm * 1e-6
        plant._v_at = self.v_at

    def set_ppm(self, ppm):
        """From the plant's present time on, the transmitter runs ppm from 8 GBd."""
        now_s = self.plant.time_s
        self.phi_anchor_s += self.delta * (now_s - self.t_anchor_s)
        self.t_anchor_s = now_s
        self.delta = ppm * 1e-6

    def v_at(self, t_s, table=None):
        return self._v_at(t_s + self.phi_anchor_s + self.delta * (t_s - self.t_anchor_s), table)


def tx_ppm_for(relative_ppm, ref_ppm):
    """The transmitter's offset from 8 GBd that puts it relative_ppm from the reference."""
    return ((1.0 + relative_ppm * 1e-6) * (1.0 + ref_ppm * 1e-6) - 1.0) * 1e6


class StuckThreshold:
    """Slicer k's threshold DAC held at `code` (None: free) whatever thr_code says."""

    def __init__(self, plant):
        self.plant = plant
        self._cycle = plant.cycle
        self.stuck = {}
        plant.cycle = self.cycle

    def set(self, slicer, code):
        if code is None:
            self.stuck.pop(slicer, None)
        else:
            self.stuck[int(slicer)] = int(code)

    def cycle(self, phase_code, band_code, thr_codes, cal_en, lf_hold, **kw):
        if self.stuck:
            thr_codes = list(thr_codes)
            for k, code in self.stuck.items():
                thr_codes[k] = code
        return self._cycle(phase_code, band_code, thr_codes, cal_en, lf_hold, **kw)
