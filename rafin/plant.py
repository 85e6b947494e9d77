"""The plant that the logic (rtl/rafin_core) closes its loops around: a
discrete-time, phase-domain model of Rafin's charge-pump PLL, stepped per
edge (a model, not a transistor simulation).

What it models, edge by edge (every time in seconds, SI units throughout):

- The reference: rising edges at k / fref (plus a start offset), 50 % duty.
- The tri-state PFD and the pump: a reference edge sets UP unless DN is
  set (then it clears DN), a feedback edge sets DN unless UP is set (then it
  clears UP); between two edges the pump's current is +icp_a[code] (UP),
  -icp_a[code] (DN) or 0, so the charge of a cycle is the pump's effective
  gain times the edges' time difference. icp_a is the PFD-and-pump gain as
  the pfd and cp benches measure it (charge per second of edge difference),
  not the nominal current; no dead zone, no mismatch.
- The filter as built (rafin_lf): R1 in series with C1 from cp to ground,
  C2 from cp to ground, R3 from cp to vctrl, C3 (the VCO's varactor
  included) from vctrl to ground. Its three capacitor voltages are updated
  EXACTLY over each interval of constant pump current (the state equation's
  matrix exponential, through the eigen-decomposition of its 3 x 3 matrix,
  which has one zero eigenvalue: the network has no DC path to ground).
  With hold = 1, C1's top plate and cp are tied to vmid and vctrl follows
  through R3 C3 (the hold switches' resistance neglected); the pump's
  current is then sunk by the switches.
- The VCO: its frequency is the band's measured tuning curve (vco bench,
  linear interpolation between the measured control voltages, linear
  extrapolation past the ends) at the mean of vctrl over the interval (exact
  for a curve that is linear over the interval). Without bias (bias_en = 0)
  the pump gives no current and the VCO does not run (no divider edge).
- The divider: a rising edge each time the VCO has run 16 + p cycles; p is
  read at each divider rising edge, as the MMD reloads it once a cycle (a p
  that the logic writes at tick k sets the interval from edge k+1 to k+2,
  rtl/rafin_accum.sv). Its output stays high t_high_s after each edge.
- The DTC: the feedback edge is the divider's edge delayed by
  dtc_delay_s[code], the code read at the divider's rising edge (set at the
  tick before it), at the range dtc_range_ref for which dtc_delay_s was
  measured. At another range code r (the logic's dtc_r, read with the code)
  the part of the delay above code 0's scales as the DTC's design ratio,
  1/LSB proportional to (RANGE_C + r), RANGE_C = 10 (rafin.dtc_range):
      delay(code, r) = d[0] + (d[code] - d[0]) (RANGE_C + r_ref) / (RANGE_C + r),
  so LSB(r) = LSB(r_ref) (10 + r_ref) / (10 + r), the code's shape (its INL)
  kept and code 0's delay left where it was (the loop settles a common
  offset; how the fixed part moves with r is the dtc bench's to measure).
- The sign flop (rafin_saff): at each reference rising edge q = the
  feedback's level at t_ref - (saff_offset_s + (code - 32) x
  saff_trim_step_s), code being the flop's trim (saff_code, which the
  driver sets from the logic's saff_trim), so q = 1 when the feedback has
  led the reference by more than the flop's effective offset (and by less
  than its high time). saff_offset_s is the lead the untrimmed flop needs
  (positive: its zero lies before the loop's); the saff bench's offset_ps
  (flip point minus the PFD's zero, negative when the flop's zero is the
  earlier) is minus it. A code above 32 moves the flop's zero earlier by
  saff_trim_step_s a code (rafin_saff's header): the effective zero, in the
  bench's terms, is offset - (code - 32) x step.

The event engine (`Plant`) serves two drivers: the cocotb bench of the
logic (benches/logic_tests.py), which puts each event on the simulator's
clock and feeds the logic's outputs back, and `run_fixed` here, which holds
the controls constant (the unit tests in tests/test_plant.py).
"""

from __future__ import annotations

import csv
import math
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from rafin.dtc_range import RANGE_C, RANGE_STEPS

__all__ = ["PlantParams", "Plant", "run_fixed", "read_tuning_csv", "filter_matrices", "N_BANDS", "N_CODES"]

N_BANDS = 16
N_CODES = 256


@dataclass
class PlantParams:
    """Parameters of the plant, SI units. Shapes are checked by validate().

    fref           reference frequency (Hz)
    vctrl          control voltages of the tuning curves (V), shape (M,),
                   strictly increasing, M >= 2
    f_band         VCO frequency of each band at each of those voltages (Hz),
                   shape (16, M); band 0 is the lowest
    icp_a          effective PFD-and-pump gain for each pump code 0..15 (A:
                   charge per second of edge difference), shape (16,)
    r1, c1, c2     filter: R1 (ohm) in series with C1 (F), C2 (F) at cp
    r3, c3         filter: R3 (ohm) from cp to vctrl, C3 (F) at vctrl, the
                   VCO varactor's capacitance included
    vmid           the filter's hold voltage (V)
    dtc_delay_s    delay of each DTC code 0..255 (s), shape (256,), code 0's
                   offset included (the loop settles any common offset)
    saff_offset_s  the sign flop's offset at trim code 32 (s): q = 1 when the
                   feedback leads the reference by more than this (minus
                   the saff bench's offset_ps)
    saff_trim_step_s  the flop's trim step (s a code): each code above 32
                   adds this to the lead that q = 1 needs (0: no trim)
    dtc_range_ref  the DTC's range code (0..15) at which dtc_delay_s holds;
                   other ranges scale its LSB by (10 + ref) / (10 + r)
    t_high_s       the divider output's high time (s), for the feedback's
                   level and the logic's falling-edge tick
    corner, source labels: the corner and where the figures came from
    """

    fref: float
    vctrl: np.ndarray
    f_band: np.ndarray
    icp_a: np.ndarray
    r1: float
    c1: float
    c2: float
    r3: float
    c3: float
    vmid: float
    dtc_delay_s: np.ndarray
    saff_offset_s: float = 0.0
    saff_trim_step_s: float = 0.0
    dtc_range_ref: int = 0
    t_high_s: float = 2.64e-9
    corner: str = ""
    source: str = ""

    def __post_init__(self):
        self.vctrl = np.asarray(self.vctrl, dtype=float)
        self.f_band = np.asarray(self.f_band, dtype=float)
        self.icp_a = np.asarray(self.icp_a, dtype=float)
        self.dtc_delay_s = np.asarray(self.dtc_delay_s, dtype=float)
        self.validate()

    def validate(self) -> None:
        """Raises ValueError on a missing, garbled or unphysical parameter."""
        for name in ("fref", "r1", "c1", "c2", "r3", "c3", "vmid", "saff_offset_s", "saff_trim_step_s", "t_high_s"):
            value = getattr(self, name)
            if not isinstance(value, (int, float, np.floating)) or not math.isfinite(value):
                raise ValueError(f"PlantParams.{name} is not a finite number: {value!r}")
        for name in ("fref", "r1", "c1", "c2", "r3", "c3", "vmid", "t_high_s"):
            if getattr(self, name) <= 0:
                raise ValueError(f"PlantParams.{name} must be positive, got {getattr(self, name)}")
        if self.vctrl.ndim != 1 or self.vctrl.size < 2:
            raise ValueError(f"PlantParams.vctrl must be 1-D with 2 or more points, shape {self.vctrl.shape}")
        if self.f_band.shape != (N_BANDS, self.vctrl.size):
            raise ValueError(f"PlantParams.f_band must have shape (16, {self.vctrl.size}), got {self.f_band.shape}")
        if self.icp_a.shape != (N_BANDS,):
            raise ValueError(f"PlantParams.icp_a must have 16 values, shape {self.icp_a.shape}")
        if self.dtc_delay_s.shape != (N_CODES,):
            raise ValueError(f"PlantParams.dtc_delay_s must have 256 values, shape {self.dtc_delay_s.shape}")
        for name in ("vctrl", "f_band", "icp_a", "dtc_delay_s"):
            if not np.all(np.isfinite(getattr(self, name))):
                raise ValueError(f"PlantParams.{name} holds a non-finite value")
        if np.any(np.diff(self.vctrl) <= 0):
            raise ValueError("PlantParams.vctrl must rise strictly")
        if np.any(self.f_band <= 0) or np.any(np.diff(self.f_band, axis=1) <= 0):
            raise ValueError("PlantParams.f_band: every band's frequency must be positive and rise with vctrl")
        if np.any(self.icp_a <= 0):
            raise ValueError("PlantParams.icp_a: every pump code needs a positive gain")
        if np.any(self.dtc_delay_s < 0):
            raise ValueError("PlantParams.dtc_delay_s: a delay is negative")
        if not 0 <= self.saff_trim_step_s < 1e-10:
            raise ValueError(f"PlantParams.saff_trim_step_s = {self.saff_trim_step_s} s is not a step "
                             "(0 to 100 ps a code)")
        if abs(self.saff_offset_s) > 1e-9:
            raise ValueError(f"PlantParams.saff_offset_s = {self.saff_offset_s} s is not an offset in seconds")
        ref = self.dtc_range_ref
        if isinstance(ref, bool) or not isinstance(ref, (int, np.integer)) or not 0 <= ref < RANGE_STEPS:
            raise ValueError(f"PlantParams.dtc_range_ref = {ref!r} is not a range code 0..{RANGE_STEPS - 1}")
        if not 1e6 < self.fref < 1e10:
            raise ValueError(f"PlantParams.fref = {self.fref} Hz is not a reference frequency")
        if self.f_band.max() > 1e12 or self.f_band.min() < 1e6:
            raise ValueError("PlantParams.f_band is not in Hz (expected MHz to GHz values)")

    def f_vco(self, band: int, v: float) -> float:
        """VCO frequency (Hz) of `band` at control voltage v (V)."""
        row = self.f_band[band]
        x = self.vctrl
        if v <= x[0]:
            return float(row[0] + (v - x[0]) * (row[1] - row[0]) / (x[1] - x[0]))
        if v >= x[-1]:
            return float(row[-1] + (v - x[-1]) * (row[-1] - row[-2]) / (x[-1] - x[-2]))
        return float(np.interp(v, x, row))

    def dtc_delay(self, code: int, dtc_range=None) -> float:
        """The DTC's delay (s) of `code` at range `dtc_range` (None: the
        reference range dtc_range_ref, dtc_delay_s itself)."""
        if isinstance(code, bool) or not isinstance(code, (int, np.integer)) or not 0 <= code < N_CODES:
            raise ValueError(f"DTC code {code!r} is not 0..{N_CODES - 1}")
        if dtc_range is None or dtc_range == self.dtc_range_ref:
            return float(self.dtc_delay_s[int(code)])
        if isinstance(dtc_range, bool) or not isinstance(dtc_range, (int, np.integer)) or not 0 <= dtc_range < RANGE_STEPS:
            raise ValueError(f"DTC range {dtc_range!r} is not 0..{RANGE_STEPS - 1}")
        d0 = float(self.dtc_delay_s[0])
        scale = (RANGE_C + self.dtc_range_ref) / (RANGE_C + int(dtc_range))
        return d0 + (float(self.dtc_delay_s[int(code)]) - d0) * scale

    def dtc_lsb(self, dtc_range=None) -> float:
        """The DTC's mean LSB (s), code 0 to 255, at range `dtc_range` (None:
        the reference range)."""
        return (self.dtc_delay(N_CODES - 1, dtc_range) - self.dtc_delay(0, dtc_range)) / (N_CODES - 1)

    def to_json(self, path) -> None:
        """Writes the parameters to a JSON file (for a simulator process)."""
        import json
        data = {k: (v.tolist() if isinstance(v, np.ndarray) else v) for k, v in self.__dict__.items()}
        Path(path).write_text(json.dumps(data))

    @classmethod
    def from_json(cls, path) -> "PlantParams":
        """Reads what to_json wrote; a missing or garbled file raises ValueError."""
        import json
        try:
            data = json.loads(Path(path).read_text())
            return cls(**data)
        except (OSError, TypeError, json.JSONDecodeError) as error:
            raise ValueError(f"cannot read plant parameters from {path}: {error}") from None

    @classmethod
    def from_tuning_csv(cls, path, *, fref=125e6, icp_a=None, r1=8.0e3, c1=75.09e-12, c2=3.602e-12,
                        r3=15.0e3, c3=0.800e-12, c_varactor=0.0, vmid=0.6, dtc_lsb_s=2.28e-12,
                        dtc_offset_s=229e-12, saff_offset_s=0.0, t_high_s=2.64e-9, corner="", dtc_range_ref=0):
        """Parameters with the tuning curves of a vco bench's vco_tuning.csv
        (columns band, vctrl_v, freq_ghz[, vdiff_pp_v]; lines starting with #
        are comments). The other figures default to the blocks as designed
        (rafin_lf's R1 C1 C2 R3 C3 at tt: 8 kohm, 75.09 pF, 3.602 pF,
        15 kohm, 0.800 pF; vmid 0.6 V, the pump's
        25 uA x (1 + code), the dtc bench's 2.28 ps LSB and 229 ps offset at
        tt, the divider's 2.64 ns high time at /28); a caller with this
        corner's block-bench figures passes them. c_varactor (F), the
        capacitance into the VCO's vctrl (the vco bench's cvctrl_ff: its
        bypass and varactor), is added to C3. dtc_range_ref: the DTC's range
        code at which dtc_lsb_s and dtc_offset_s hold."""
        v, f = read_tuning_csv(path)
        if icp_a is None:
            icp_a = 25e-6 * (1 + np.arange(N_BANDS))
        delays = dtc_offset_s + dtc_lsb_s * np.arange(N_CODES)
        return cls(fref=fref, vctrl=v, f_band=f, icp_a=np.asarray(icp_a, dtype=float), r1=r1, c1=c1,
                   c2=c2, r3=r3, c3=c3 + c_varactor, vmid=vmid, dtc_delay_s=delays,
                   saff_offset_s=saff_offset_s, dtc_range_ref=dtc_range_ref, t_high_s=t_high_s, corner=corner,
                   source=str(path))


def read_tuning_csv(path):
    """(vctrl (M,), f_band (16, M) in Hz) from a vco_tuning.csv. Raises
    ValueError on a missing file, a missing column, a band or voltage
    missing from the grid, or a non-numeric value."""
    path = Path(path)
    if not path.is_file():
        raise ValueError(f"no tuning file {path}")
    lines = [line for line in path.read_text().splitlines() if line.strip() and not line.startswith("#")]
    rows = list(csv.DictReader(lines))
    if not rows or not {"band", "vctrl_v", "freq_ghz"} <= set(rows[0]):
        raise ValueError(f"{path}: expected columns band, vctrl_v, freq_ghz")
    try:
        data = [(int(r["band"]), float(r["vctrl_v"]), float(r["freq_ghz"]) * 1e9) for r in rows]
    except (TypeError, ValueError) as error:
        raise ValueError(f"{path}: a value is not a number ({error})") from None
    volts = sorted({d[1] for d in data})
    bands = sorted({d[0] for d in data})
    if bands != list(range(N_BANDS)):
        raise ValueError(f"{path}: bands {bands}, expected 0..15")
    f = np.full((N_BANDS, len(volts)), np.nan)
    for b, vc, fr in data:
        f[b, volts.index(vc)] = fr
    if np.any(np.isnan(f)):
        raise ValueError(f"{path}: the band x vctrl grid has holes")
    return np.array(volts), f


# ---------------------------------------------------------------- the filter
def filter_matrices(p: PlantParams):
    """State matrices of the filter, x = (v(C1 top), v(cp), v(vctrl)) in V,
    dx/dt = A x + B i, i the pump's current into cp (A)."""
    g1, g3 = 1.0 / p.r1, 1.0 / p.r3
    a = np.array([
        [-g1 / p.c1, g1 / p.c1, 0.0],
        [g1 / p.c2, -(g1 + g3) / p.c2, g3 / p.c2],
        [0.0, g3 / p.c3, -g3 / p.c3],
    ])
    b = np.array([0.0, 1.0 / p.c2, 0.0])
    return a, b


def _phi1(z):
    return 1.0 + z / 2.0 + z * z / 6.0 if abs(z) < 1e-6 else math.expm1(z) / z


def _phi2(z):
    return 0.5 + z / 6.0 + z * z / 24.0 if abs(z) < 1e-4 else (math.expm1(z) - z) / (z * z)


def _phi12(q):
    """_phi1(q) and _phi2(q) together, expm1 taken once (series near 0), as
    _Filter.step and _Filter.mean3 both take them."""
    if abs(q) < 1e-4:
        p2 = 0.5 + q / 6.0 + q * q / 24.0
        p1 = 1.0 + q / 2.0 + q * q / 6.0 if abs(q) < 1e-6 else math.expm1(q) / q
    else:
        e1 = math.expm1(q)
        p1 = e1 / q
        p2 = (e1 - q) / (q * q)
    return p1, p2


class _Filter:
    """Exact update of the filter over an interval of constant current,
    through A = V diag(lam) V^-1 (real eigenvalues: an RC network)."""

    def __init__(self, p: PlantParams):
        a, b = filter_matrices(p)
        lam, vec = np.linalg.eig(a)
        if np.max(np.abs(lam.imag)) > 1e-6 * np.max(np.abs(lam.real)):
            raise ValueError("the filter's state matrix has complex eigenvalues")
        self.lam = [float(x) for x in lam.real]
        self.v = vec.real.tolist()
        vinv = np.linalg.inv(vec.real)
        self.vinv = vinv.tolist()
        self.vinv_b = (vinv @ b).tolist()
        # per eigenvalue: its row of V^-1, the eigenvalue, its share of B (mean3)
        self._rows = [(tuple(self.vinv[r]), self.lam[r], self.vinv_b[r]) for r in range(3)]
        self._v2 = tuple(self.v[2])

    def step(self, x, i, dt):
        """(x after dt, the mean of x[2] (vctrl) over dt)."""
        exp = math.exp
        x0, x1, x2 = x[0], x[1], x[2]
        z1, zi = [], []
        for (a0, a1, a2), lam, vb in self._rows:
            z0 = a0 * x0 + a1 * x1 + a2 * x2
            q = lam * dt
            p1, p2 = _phi12(q)
            z1.append(exp(q) * z0 + dt * p1 * vb * i)
            zi.append(dt * p1 * z0 + dt * dt * p2 * vb * i)
        v = self.v
        xn = [v[r][0] * z1[0] + v[r][1] * z1[1] + v[r][2] * z1[2] for r in range(3)]
        v20, v21, v22 = self._v2
        mean3 = (v20 * zi[0] + v21 * zi[1] + v22 * zi[2]) / dt if dt > 0 else x[2]
        return xn, mean3

    def mean3(self, x, i, dt):
        """The mean of x[2] (vctrl) over dt, the same operations as step()
        (so the same number: _phi12) without the state after dt: the divider
        edge's prediction asks only this."""
        if not dt > 0:
            return x[2]
        x0, x1, x2 = x[0], x[1], x[2]
        zi = []
        for (a0, a1, a2), lam, vb in self._rows:
            z0 = a0 * x0 + a1 * x1 + a2 * x2
            q = lam * dt
            p1, p2 = _phi12(q)
            zi.append(dt * p1 * z0 + dt * dt * p2 * vb * i)
        v20, v21, v22 = self._v2
        return (v20 * zi[0] + v21 * zi[1] + v22 * zi[2]) / dt


# ---------------------------------------------------------------- the engine
class Plant:
    """The PLL's analog part as events. A driver asks next_event() for the
    earliest pending event (time, kind), fires it with fire(kind), and sets
    the logic's outputs with set_controls() and, at each divider rising
    edge, set_divider(p, dtc). Kinds: "ref_rise", "ref_fall", "div_rise",
    "div_fall", "fb_rise". fire("ref_rise") returns the flop's q."""

    def __init__(self, params: PlantParams, band=8, icp=7, vctrl0=None, t_ref0=1e-9,
                 hold=0, bias_en=1, p_code=12):
        params.validate()
        self.p = params
        self.flt = _Filter(params)
        v0 = params.vmid if vctrl0 is None else float(vctrl0)
        self.x = [v0, v0, v0]
        self.t = 0.0
        self.pfd = 0  # +1 UP, -1 DN, 0 idle
        self.band, self.icp, self.hold = int(band), int(icp), int(hold)
        self.bias_en = int(bias_en)
        self.t_ref0 = float(t_ref0)
        self.t_ref_offset = 0.0  # a phase step of the reference (s), for the benches
        self.k_ref = 0  # index of the next reference rising edge
        self.ref_fall = None
        self.ratio = 16 + int(p_code)
        self.phi = 0.0  # VCO cycles since the last divider rising edge
        self.vco_on = bool(self.bias_en)
        self.div_fall = None
        self.fb_next = None
        self.fb_last = None
        self.n_div = 0
        self.f_scale = 1.0  # a step of the VCO's frequency, for the benches
        self.saff_code = 32  # the flop's trim code (the logic's saff_trim; 32 = balanced)
        self._curves = [(params.vctrl.tolist(), row.tolist()) for row in params.f_band]
        self._tau3 = params.r3 * params.c3

    # ---- the VCO
    def f_vco(self, v):
        x, f = self._curves[self.band]
        if v <= x[0]:
            return self.f_scale * (f[0] + (v - x[0]) * (f[1] - f[0]) / (x[1] - x[0]))
        if v >= x[-1]:
            return self.f_scale * (f[-1] + (v - x[-1]) * (f[-1] - f[-2]) / (x[-1] - x[-2]))
        for j in range(1, len(x)):
            if v <= x[j]:
                return self.f_scale * (f[j - 1] + (v - x[j - 1]) * (f[j] - f[j - 1]) / (x[j] - x[j - 1]))
        raise AssertionError("unreachable")

    @property
    def vctrl(self):
        return self.x[2]

    def current(self):
        """The pump's current into the filter now (A)."""
        if not self.bias_en or self.hold:
            return 0.0
        return self.pfd * float(self.p.icp_a[self.icp])

    def _evolve(self, dt):
        """(filter state, mean vctrl) after dt from now, with the present current."""
        if dt <= 0:
            return list(self.x), self.x[2]
        if self.hold:
            vm, tau = self.p.vmid, self._tau3
            d = self.x[2] - vm
            e = math.exp(-dt / tau)
            return [vm, vm, vm + d * e], vm + d * tau * (1.0 - e) / dt
        return self.flt.step(self.x, self.current(), dt)

    def _mean_vctrl(self, dt, i):
        """The mean of vctrl over dt from now with the current i (A): the
        second half of _evolve, the same operations."""
        if dt <= 0:
            return self.x[2]
        if self.hold:
            vm, tau = self.p.vmid, self._tau3
            d = self.x[2] - vm
            e = math.exp(-dt / tau)
            return vm + d * tau * (1.0 - e) / dt
        return self.flt.mean3(self.x, i, dt)

    def advance(self, t_new):
        """Moves the state to t_new (s) with the present current."""
        dt = t_new - self.t
        if dt < -1e-15:
            raise ValueError(f"time runs back: {self.t} -> {t_new}")
        if dt <= 0:
            return
        x, mean_v = self._evolve(dt)
        if self.vco_on:
            self.phi += dt * self.f_vco(mean_v)
        self.x = x
        self.t = t_new

    def _div_time(self):
        """Predicted time of the next divider rising edge."""
        need = self.ratio - self.phi
        if need <= 0:
            return self.t
        dt = need / self.f_vco(self.x[2])
        i = self.current()
        for _ in range(3):
            dt = need / self.f_vco(self._mean_vctrl(dt, i))
        return self.t + dt

    def t_ref(self, k):
        return self.t_ref0 + k / self.p.fref + self.t_ref_offset

    def next_event(self):
        events = [(self.t_ref(self.k_ref), "ref_rise")]
        if self.ref_fall is not None:
            events.append((self.ref_fall, "ref_fall"))
        if self.vco_on:
            events.append((self._div_time(), "div_rise"))
        if self.div_fall is not None:
            events.append((self.div_fall, "div_fall"))
        if self.fb_next is not None:
            events.append((self.fb_next, "fb_rise"))
        return min(events)

    def fire(self, kind, t):
        """Advances to t and applies the event; returns q for "ref_rise"."""
        self.advance(max(t, self.t))
        if kind == "ref_rise":
            self.pfd = 0 if self.pfd == -1 else 1
            self.k_ref += 1
            self.ref_fall = self.t + 0.5 / self.p.fref
            ts = self.t - self.saff_offset()
            q = 0
            for rise in (self.fb_last, self.fb_next):
                if rise is not None and rise <= ts < rise + self.p.t_high_s:
                    q = 1
            return q
        if kind == "ref_fall":
            self.ref_fall = None
        elif kind == "div_rise":
            self.phi -= self.ratio
            self.n_div += 1
            self.div_fall = self.t + self.p.t_high_s
        elif kind == "div_fall":
            self.div_fall = None
        elif kind == "fb_rise":
            self.pfd = 0 if self.pfd == 1 else -1
            self.fb_last = self.t
            self.fb_next = None
        else:
            raise ValueError(f"unknown event {kind}")
        return None

    def saff_offset(self):
        """The lead (s) that q = 1 needs at the present trim code."""
        code = self.saff_code
        if isinstance(code, bool) or not isinstance(code, (int, np.integer)) or not 0 <= code <= 63:
            raise ValueError(f"the flop's trim code {code!r} is not 0..63")
        return self.p.saff_offset_s + (int(code) - 32) * self.p.saff_trim_step_s

    def set_divider(self, p_code, dtc_code, dtc_range=None):
        """At a divider rising edge: the ratio of the next interval and the
        delay of this edge to the feedback, at the DTC's range code
        dtc_range (the logic's dtc_r; None: the reference range)."""
        if not 0 <= p_code <= 15 or not 0 <= dtc_code <= 255:
            raise ValueError(f"divider control out of range: p {p_code}, dtc {dtc_code}")
        self.ratio = 16 + int(p_code)
        self.fb_next = self.t + self.p.dtc_delay(int(dtc_code), dtc_range)

    def set_controls(self, t, band=None, icp=None, hold=None, bias_en=None):
        """The logic's static outputs, from time t."""
        self.advance(max(t, self.t))
        if band is not None:
            if not 0 <= band <= 15:
                raise ValueError(f"band {band}")
            self.band = int(band)
        if icp is not None:
            self.icp = int(icp)
        if hold is not None:
            self.hold = int(hold)
        if bias_en is not None:
            if bias_en and not self.bias_en:
                self.vco_on = True
                self.phi = 0.0
            if not bias_en:
                self.vco_on = False
            self.bias_en = int(bias_en)


def run_fixed(params: PlantParams, p_code, dtc_code=0, cycles=2000, band=8, icp=7, vctrl0=None,
              hold=0, t_ref0=1e-9):
    """Runs the plant with constant controls (no logic: integer-N when the
    DTC code is constant). Returns a dict of arrays: ref and fb rising
    edges, divider rising edges, and vctrl at each reference edge."""
    plant = Plant(params, band=band, icp=icp, vctrl0=vctrl0, hold=hold, t_ref0=t_ref0, p_code=p_code)
    ref, fb, div, vc = [], [], [], []
    while plant.k_ref < cycles:
        t, kind = plant.next_event()
        plant.fire(kind, t)
        if kind == "ref_rise":
            ref.append(t)
            vc.append(plant.vctrl)
        elif kind == "div_rise":
            div.append(t)
            plant.set_divider(p_code, dtc_code)
        elif kind == "fb_rise":
            fb.append(t)
    return {"ref": np.array(ref), "fb": np.array(fb), "div": np.array(div), "vctrl": np.array(vc)}
