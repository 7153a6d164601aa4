"""Residue and detector model of the doubler"""

import json
import math

import numpy as np

GAIN_MID = 128
PHASE_MID = 64
GAIN_TOP = 255
PHASE_TOP = 127
WINDOW_KEYS = ("gain", "phase", "hold", "residue", "det_i", "det_q")
MIN_CALIBRATE_WINDOWS = 5


def _complex(value, what):
    if isinstance(value, (list, tuple)) and len(value) == 2:
        value = complex(float(value[0]), float(value[1]))
    if isinstance(value, bool) or not isinstance(value, (int, float, complex, np.number)):
        raise ValueError(f"{what} is not a complex number: {value!r}")
    value = complex(value)
    if not (math.isfinite(value.real) and math.isfinite(value.imag)):
        raise ValueError(f"{what} is not finite: {value!r}")
    return value


def _real(value, what):
    if isinstance(value, bool) or not isinstance(value, (int, float, np.integer, np.floating)):
        raise ValueError(f"{what} is not a real number: {value!r}")
    value = float(value)
    if not math.isfinite(value):
        raise ValueError(f"{what} is not finite: {value!r}")
    return value


def fit_axis(residues, readings):
    """Least-squares reading = a*Re(r) + b*Im(r) + o over the given residues: (a, b, o) and the RMS misfit.
    Raises ValueError unless there are three residues that span the plane."""
    residues = np.asarray(residues, dtype=complex)
    readings = np.asarray(readings, dtype=float)
    basis = np.column_stack([residues.real, residues.imag, np.ones(len(residues))])
    if len(residues) < 3 or np.linalg.matrix_rank(basis) < 3:
        raise ValueError(f"{len(residues)} residues do not span the plane")
    coefficients = np.linalg.lstsq(basis, readings, rcond=None)[0]
    return coefficients, float(np.sqrt(np.mean((basis @ coefficients - readings) ** 2)))


def _wrap_deg(angle):
    return (angle + 180.0) % 360.0 - 180.0


class Doubler:
    """Residue r(g, p, hold) = r0 + kg*(g - 128) + kp*(p - 64) + hold*s.

    r is the fundamental phasor at LOP-LON over the 2f amplitude there.  In
    calibrate mode each detector axis reads d = a*Re(r) + b*Im(r) + o, and its
    comparator decides d > 0.  With a linear range L the preamps hold d within
    +/-L, which leaves every decision as it was but keeps readings beyond L out
    of a fit.
    """

    def __init__(self, r0, kg, kp, s, det_i, det_q, linear_v=None):
        self.r0 = _complex(r0, "r0")
        self.kg = _complex(kg, "kg")
        self.kp = _complex(kp, "kp")
        self.s = _complex(s, "s")
        self.det_i = tuple(_real(x, "det_i") for x in det_i)
        self.det_q = tuple(_real(x, "det_q") for x in det_q)
        if len(self.det_i) != 3 or len(self.det_q) != 3:
            raise ValueError("each detector axis needs (a, b, o)")
        if abs(self.kg) == 0 or abs(self.kp) == 0:
            raise ValueError("a trim sensitivity is zero")
        self.linear_v = None if linear_v is None else _real(linear_v, "linear_v")
        if self.linear_v is not None and not self.linear_v > 0:
            raise ValueError(f"linear_v must be positive, not {self.linear_v!r}")
        # RMS misfit of each axis and the windows it was fitted from, set by fit
        self.residual = {"i": None, "q": None}
        self.fit_windows = {"i": None, "q": None}

    # Fit from measured windows
    @classmethod
    def fit(cls, windows, plane_only=(), shift=True, linear_v=None, min_codes=MIN_CALIBRATE_WINDOWS):
        """windows: each with its detector readings in calibrate mode; plane_only: windows whose detector was
        not settled, used for the residue plane alone. shift=False fits calibrate windows alone and leaves the
        calibrate-to-hold shift at zero, for a search that runs before the code is held. linear_v: the preamps'
        linear range; each axis is fitted only from the windows whose reading on that axis lies within it.
        min_codes: the fewest distinct calibrate codes; three determine the axes exactly, with no misfit left."""
        if not isinstance(windows, (list, tuple)) or not isinstance(plane_only, (list, tuple)):
            raise ValueError("windows must be a list of dicts")
        rows = []
        for number, window in enumerate(list(windows) + list(plane_only)):
            if not isinstance(window, dict):
                raise ValueError(f"window {number} is not a dict")
            missing = [key for key in WINDOW_KEYS if key not in window]
            if missing:
                raise ValueError(f"window {number} lacks {', '.join(missing)}")
            hold = window["hold"]
            if isinstance(hold, bool) or hold not in (0, 1):
                raise ValueError(f"window {number}: hold must be 0 or 1, not {hold!r}")
            row = {
                "gain": _real(window["gain"], f"window {number} gain"),
                "phase": _real(window["phase"], f"window {number} phase"),
                "hold": int(hold),
                "residue": _complex(window["residue"], f"window {number} residue"),
            }
            row["detector"] = number < len(windows) and row["hold"] == 0
            if row["detector"]:
                row["det_i"] = _real(window["det_i"], f"window {number} det_i")
                row["det_q"] = _real(window["det_q"], f"window {number} det_q")
            rows.append(row)

        calibrate = [row for row in rows if row["detector"]]
        held = [row for row in rows if row["hold"] == 1]
        codes = {(row["gain"], row["phase"]) for row in calibrate}
        if len(codes) < max(min_codes, 3):
            raise ValueError(f"need calibrate windows at {max(min_codes, 3)} distinct codes, got {len(codes)}")
        if shift and not held:
            raise ValueError("need at least one hold window")
        if not shift and held:
            raise ValueError("hold windows given to a fit without the shift")

        # Solve the residue plane
        columns = 4 if shift else 3
        design = np.array([[1.0, row["gain"] - GAIN_MID, row["phase"] - PHASE_MID, row["hold"]][:columns]
                           for row in rows], dtype=complex)
        residue = np.array([row["residue"] for row in rows])
        if np.linalg.matrix_rank(design.real) < columns:
            raise ValueError("the windows do not span gain, phase" + (" and hold" if shift else ""))
        r0, kg, kp, s = (*np.linalg.lstsq(design, residue, rcond=None)[0], 0.0)[:4]

        # Solve each detector axis against the measured residue, from the windows inside the linear range
        if linear_v is not None:
            linear_v = _real(linear_v, "linear_v")
        axes = {}
        for key in ("i", "q"):
            rows_in = [row for row in calibrate if linear_v is None or abs(row[f"det_{key}"]) <= linear_v]
            try:
                coefficients, residual = fit_axis([row["residue"] for row in rows_in],
                                                  [row[f"det_{key}"] for row in rows_in])
            except ValueError:
                where = f" inside the linear range of {1e3 * linear_v:g} mV" if linear_v is not None else ""
                raise ValueError(f"the calibrate residues{where} do not span the plane for the "
                                 f"{key.upper()} axis ({len(rows_in)} windows)") from None
            axes[key] = (coefficients, residual, len(rows_in))
        model = cls(r0, kg, kp, s, axes["i"][0], axes["q"][0], linear_v)
        for key, (_, residual, count) in axes.items():
            model.residual[key] = residual
            model.fit_windows[key] = count
        return model

    # Save and load
    def to_json(self):
        def pair(value):
            return [value.real, value.imag]

        data = {
            "r0": pair(self.r0),
            "kg": pair(self.kg),
            "kp": pair(self.kp),
            "s": pair(self.s),
            "det_i": list(self.det_i),
            "det_q": list(self.det_q),
        }
        if self.linear_v is not None:
            data["linear_v"] = self.linear_v
        return json.dumps(data, indent=1)

    @classmethod
    def from_json(cls, text):
        try:
            data = json.loads(text)
        except (TypeError, json.JSONDecodeError) as error:
            raise ValueError(f"model is not JSON: {error}") from None
        if not isinstance(data, dict):
            raise ValueError("model JSON is not an object")
        missing = [key for key in ("r0", "kg", "kp", "s", "det_i", "det_q") if key not in data]
        if missing:
            raise ValueError(f"model JSON lacks {', '.join(missing)}")
        for key in ("det_i", "det_q"):
            if not isinstance(data[key], list) or len(data[key]) != 3:
                raise ValueError(f"model JSON {key} must be [a, b, o]")
        return cls(data["r0"], data["kg"], data["kp"], data["s"], data["det_i"], data["det_q"],
                   data.get("linear_v"))

    @classmethod
    def load(cls, path):
        with open(path, encoding="utf-8") as handle:
            return cls.from_json(handle.read())

    # Residue and rejection
    def residue(self, gain, phase, hold):
        return (self.r0 + self.kg * (np.asarray(gain) - GAIN_MID)
                + self.kp * (np.asarray(phase) - PHASE_MID) + np.asarray(hold) * self.s)

    def rejection_db(self, gain, phase, hold=True):
        return -20.0 * np.log10(np.abs(self.residue(gain, phase, 1 if hold else 0)))

    def detector(self, gain, phase):
        residue = self.residue(gain, phase, 0)
        a_i, b_i, o_i = self.det_i
        a_q, b_q, o_q = self.det_q
        readings = (a_i * residue.real + b_i * residue.imag + o_i,
                    a_q * residue.real + b_q * residue.imag + o_q)
        if self.linear_v is None:
            return readings
        return tuple(np.clip(reading, -self.linear_v, self.linear_v) for reading in readings)

    def decisions(self, gain, phase):
        d_i, d_q = self.detector(gain, phase)
        return bool(d_i > 0), bool(d_q > 0)

    # Learning test: the preamps store the live input at code a, the decisions read the change at code b.
    # The offset cancels in the difference, so it is left out.
    def learning_test(self, a, b):
        change = self.residue(b[0], b[1], 0) - self.residue(a[0], a[1], 0)
        a_i, b_i, _ = self.det_i
        a_q, b_q, _ = self.det_q
        return (bool(a_i * change.real + b_i * change.imag > 0),
                bool(a_q * change.real + b_q * change.imag > 0))

    # Unclamped codes where both detector axes read zero in calibrate mode, as far as the fitted axes know
    def detector_zero(self):
        rows = []
        for a, b, o in (self.det_i, self.det_q):
            rows.append((a * self.kg.real + b * self.kg.imag, a * self.kp.real + b * self.kp.imag,
                         -(a * self.r0.real + b * self.r0.imag + o)))
        matrix = np.array([row[:2] for row in rows])
        if abs(np.linalg.det(matrix)) < 1e-9 * np.abs(matrix).max() ** 2:
            raise ValueError("the detector axes read the trims alike, no zero")
        x, y = np.linalg.solve(matrix, [row[2] for row in rows])
        return GAIN_MID + float(x), PHASE_MID + float(y)

    # Unclamped codes where the held residue is zero
    def optimum(self):
        target = -(self.r0 + self.s)
        matrix = np.array([[self.kg.real, self.kp.real], [self.kg.imag, self.kp.imag]])
        if abs(np.linalg.det(matrix)) < 1e-12 * abs(self.kg) * abs(self.kp):
            raise ValueError("gain and phase trims are parallel, no optimum")
        x, y = np.linalg.solve(matrix, [target.real, target.imag])
        return GAIN_MID + float(x), PHASE_MID + float(y)

    # Detector axes in the residue plane
    def axis(self, which):
        a, b, o = self.det_i if which == "i" else self.det_q
        gain = math.hypot(a, b)
        return {
            "gain": gain,
            "angle_deg": math.degrees(math.atan2(b, a)),
            "offset_pct": -100.0 * o / gain if gain else math.inf,
        }

    def residual_pct(self, which):
        """RMS misfit of an axis's fit, in % of the 2f along that axis."""
        residual = self.residual[which]
        return None if residual is None else 100.0 * residual / self.axis(which)["gain"]

    def test_change_pct(self, which, a, b):
        """Change of an axis's reading from code a to code b, in % of the 2f along that axis."""
        change = self.residue(b[0], b[1], 0) - self.residue(a[0], a[1], 0)
        a_x, b_x, _ = self.det_i if which == "i" else self.det_q
        return 100.0 * (a_x * change.real + b_x * change.imag) / math.hypot(a_x, b_x)

    @property
    def angles_deg(self):
        """I axis, Q axis and phase trim from the gain trim direction, and Q axis from I axis."""
        gain = math.degrees(np.angle(self.kg))
        axis_i = self.axis("i")["angle_deg"]
        axis_q = self.axis("q")["angle_deg"]
        return {"axis_i": _wrap_deg(axis_i - gain), "axis_q": _wrap_deg(axis_q - gain),
                "trim": _wrap_deg(math.degrees(np.angle(self.kp)) - gain), "iq": _wrap_deg(axis_q - axis_i)}

    @property
    def alpha_deg(self):
        """Angle of the I axis from the gain trim direction."""
        return _wrap_deg(self.axis("i")["angle_deg"] - math.degrees(np.angle(self.kg)))

    @property
    def alpha_q_deg(self):
        """Angle of the Q axis from the phase trim direction."""
        return _wrap_deg(self.axis("q")["angle_deg"] - math.degrees(np.angle(self.kp)))

    @property
    def tilt_deg(self):
        """Departure of the phase trim direction from square to the gain trim."""
        return _wrap_deg(math.degrees(np.angle(self.kp) - np.angle(self.kg)) - 90.0)

    @property
    def shift_pct(self):
        return 100.0 * abs(self.s)
