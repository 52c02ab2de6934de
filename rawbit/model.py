"""Read access and bit-failure model of the macro, fitted per corner from block simulations."""

import json
import math

MODES = ("fast", "low")
ARRAY_BITS = 256


class ModelError(Exception):
    pass


# LAWS
class PowerLaw:
    """y = k * (V - vt)**a: a driver's current, its threshold vt and its exponent a."""

    def __init__(self, k, vt, a):
        self.k, self.vt, self.a = k, vt, a

    def __call__(self, volts):
        if volts <= self.vt:
            raise ModelError(f"{volts:.3f} V is at or below the fitted threshold {self.vt:.3f} V")
        return self.k * (volts - self.vt) ** self.a

    @classmethod
    def fit(cls, volts, values, steps=400):
        """Least squares in log(y) over vt, with log(k) and a linear for each vt."""
        points = checked_points(volts, values, least=3)
        if any(y <= 0 for _, y in points):
            raise ModelError("a power law needs positive values")
        lowest = min(v for v, _ in points)
        best = None
        for index in range(steps):
            vt = -0.5 + (lowest - 0.02 + 0.5) * index / steps
            xs = [math.log(v - vt) for v, _ in points]
            ys = [math.log(y) for _, y in points]
            slope, offset = straight_line(xs, ys)
            error = sum((offset + slope * x - y) ** 2 for x, y in zip(xs, ys))
            if best is None or error < best[0]:
                best = (error, math.exp(offset), vt, slope)
        return cls(best[1], best[2], best[3])

    def to_dict(self):
        return {"law": "k*(V-vt)^a", "k": self.k, "vt": self.vt, "a": self.a}

    @classmethod
    def from_dict(cls, data):
        return cls(data["k"], data["vt"], data["a"])


class Line:
    """y = y0 + slope * V"""

    def __init__(self, y0, slope):
        self.y0, self.slope = y0, slope

    def __call__(self, volts):
        return self.y0 + self.slope * volts

    @classmethod
    def fit(cls, volts, values):
        points = checked_points(volts, values, least=2)
        slope, offset = straight_line([v for v, _ in points], [y for _, y in points])
        return cls(offset, slope)

    def to_dict(self):
        return {"law": "y0+slope*V", "y0": self.y0, "slope": self.slope}

    @classmethod
    def from_dict(cls, data):
        return cls(data["y0"], data["slope"])


class Constant:
    """y = value: a load capacitance taken from the netlist, or a factor"""

    def __init__(self, value):
        self.value = value

    def __call__(self, volts=None):
        return self.value

    def to_dict(self):
        return {"law": "c", "value": self.value}

    @classmethod
    def from_dict(cls, data):
        return cls(data["value"])


class TurnOnShare:
    """F = b * (1 - v_on / V): the read stack's mean share of its full current while its
    gate drive ramps 0 to V; for I ~ (g - v_on)**a, b = 1 / (a + 1)."""

    def __init__(self, b, v_on):
        self.b, self.v_on = b, v_on

    def __call__(self, volts):
        return self.b * max(1 - self.v_on / volts, 0.0)

    @classmethod
    def fit(cls, volts, shares, steps=200):
        points = checked_points(volts, shares, least=2)
        if any(not 0 < f < 1 for _, f in points):
            raise ModelError("a turn-on share is not between 0 and 1")
        lowest = min(v for v, _ in points)
        best = None
        for step in range(steps):
            v_on = (lowest - 0.01) * step / steps
            xs = [1 - v_on / v for v, _ in points]
            b = sum(x * f for x, (_, f) in zip(xs, points)) / sum(x * x for x in xs)
            error = sum((b * x / f - 1) ** 2 for x, (_, f) in zip(xs, points))
            if best is None or error < best[0]:
                best = (error, b, v_on)
        return cls(best[1], best[2])

    def to_dict(self):
        return {"law": "b*(1-v_on/V)", "b": self.b, "v_on": self.v_on}

    @classmethod
    def from_dict(cls, data):
        return cls(data["b"], data["v_on"])


def checked_points(volts, values, least):
    if len(volts) != len(values):
        raise ModelError(f"{len(volts)} supplies but {len(values)} values")
    if len(set(volts)) < least:
        raise ModelError(f"a fit needs {least} or more distinct supplies, got {len(set(volts))}")
    points = list(zip(volts, values))
    for volts_point, value in points:
        if not (math.isfinite(volts_point) and math.isfinite(value)):
            raise ModelError(f"value at {volts_point} V is not finite")
    return points


def straight_line(xs, ys):
    mean_x = sum(xs) / len(xs)
    mean_y = sum(ys) / len(ys)
    spread = sum((x - mean_x) ** 2 for x in xs)
    if spread == 0:
        raise ModelError("a line needs two distinct abscissae")
    slope = sum((x - mean_x) * (y - mean_y) for x, y in zip(xs, ys)) / spread
    return slope, mean_y - slope * mean_x


# GAUSSIAN TAILS
def mean_and_sigma(samples, least=10):
    if len(samples) < least:
        raise ModelError(f"{len(samples)} samples, {least} needed")
    if not all(math.isfinite(value) for value in samples):
        raise ModelError("a sample is not finite")
    mean = sum(samples) / len(samples)
    sigma = math.sqrt(sum((value - mean) ** 2 for value in samples) / (len(samples) - 1))
    if sigma <= 0:
        raise ModelError("the samples do not vary: no mismatch was drawn")
    return mean, sigma


def log10_tail(mean, sigma):
    """log10 of P(x < 0) for x ~ N(mean, sigma): Phi(-mean/sigma), without underflow."""
    if sigma <= 0:
        raise ModelError("sigma must be positive")
    z = mean / sigma
    if z < 30:
        return math.log10(0.5 * math.erfc(z / math.sqrt(2)))
    # Mills ratio: Phi(-z) = phi(z) / z * (1 - 1/z^2 + 3/z^4)
    return (-z * z / 2 - math.log(z * math.sqrt(2 * math.pi))
            + math.log1p(-1 / z ** 2 + 3 / z ** 4)) / math.log(10)


def tail(mean, sigma):
    return 10 ** log10_tail(mean, sigma)


def log10_sum(logs):
    top = max(logs)
    return top + math.log10(sum(10 ** (value - top) for value in logs))


# FAILURE FROM MEASURED TAILS
# A bit fails if its read (either stack against the mode's window), its write (either
# direction) or its hold (idle, or under the column-write bias) fails. Each mechanism's
# P_m is measured on transistors by scaled-sigma sampling (rawbit.sss, doc/tails.md) at
# the kit's own spread. They act on one cell's mismatch, so they are not independent, and
# the bit's probability is taken as their union bound, which at these rates is also their
# independent combination 1 - prod(1 - P_m) to within the products P_m P_n:
#     P_bit = min(1, sum_m P_m)
# The array of N = 256 bits works if every bit works, each bit its own mismatch draw:
#     Y = (1 - P_bit)**N,    1 - Y = -expm1(N ln(1 - P_bit)) ~ N P_bit
# and the mechanism that sets the yield is the largest P_m.
BIT_MECHANISMS = ("read", "write", "hold", "hold_write_bias")


def log10_p_bit(log10_parts):
    """log10 P_bit from each mechanism's log10 P_m: log10(min(1, sum_m P_m))."""
    if not log10_parts:
        raise ModelError("no failure mechanism to combine")
    for name, value in log10_parts.items():
        if not (isinstance(value, (int, float)) and math.isfinite(value) and value <= 0):
            raise ModelError(f"{name}: log10 P of {value!r} is not a probability")
    return min(0.0, log10_sum(list(log10_parts.values())))


def log10_array_loss(log_p, bits=ARRAY_BITS):
    """log10(1 - Y) with Y = (1 - P_bit)**bits, from log10 P_bit without underflow."""
    if bits < 1:
        raise ModelError(f"an array of {bits} bits")
    if log_p >= 0:
        return 0.0
    if log_p < -12:
        return math.log10(bits) + log_p
    loss = -math.expm1(bits * math.log1p(-10 ** log_p))
    return math.log10(loss) if loss > 0 else math.log10(bits) + log_p


def setting_mechanism(log10_parts):
    """The mechanism with the largest P_m, which sets P_bit and so the yield."""
    return max(log10_parts, key=lambda name: log10_parts[name])


# MODEL
class Model:
    """Access time per mode and supply, and the failure probability of one bit."""

    def __init__(self, corner, vddl, access, failure=None, read_window_ns=None, points=None,
                 transistor=None):
        self.corner = corner
        self.vddl = vddl
        self.access = access
        self.failure = failure
        self.read_window_ns = read_window_ns or {}
        self.points = points or {}
        self.transistor = transistor or []

    # ACCESS
    # t_access = t_row + t_on + C_BL * (VDDM - V_trip) / I_read + t_sense + t_lvlup
    # Each term is C * dV / I of its named driver, C from the netlist's loads and I fitted
    # at this corner to that block's own simulation; fF * V / uA = ns.

    def t_select_ns(self, vddm):
        """RE to RSEL: t_RE, the wait on RE's edge from the VDDL buffer, then the read NOR
        charges C_SEL, the VG driver's and row inverter's gates; I_select also carries the
        fanout's edge on read_bar ahead of it."""
        c_sel, i_sel = self.access["c_select_ff"](), self.access["i_select_ua"](vddm)
        return self.access["t_re_ns"]() + c_sel * (vddm / 2) / i_sel

    def t_driver_ns(self, vddm):
        """RSEL to the later of WLR and VG: the WLR driver charges C_WLR, 16 cells' WLR gates
        and the row wire."""
        c_wlr, i_row = self.access["c_wlr_ff"](), self.access["i_row_ua"](vddm)
        return c_wlr * (vddm / 2) / i_row

    def t_row_ns(self, vddm):
        return self.t_select_ns(vddm) + self.t_driver_ns(vddm)

    def t_edge_ns(self, vddm):
        """The WLR (or VG) edge, 0 to 100% as a ramp: C_WLR * VDDM / I_edge."""
        return self.access["c_wlr_ff"]() * vddm / self.access["i_edge_ua"](vddm)

    def t_on_ns(self, vddm):
        """The read stack's turn-on behind the WLR edge.

        WLR ramps 0 to VDDM in t_edge, and the stack carries, on average over the ramp,
        the share F of its full current (measured against its gate drive in the static
        deck, F = b (1 - v_on / VDDM)). Against full current from the edge's middle, the
        bit line's charge falls behind by
            t_on = k_on * t_edge * (1/2 - F)
        where k_on (1 for a true ramp) is fitted to the chain's bit-line times.
        """
        share = self.access["f_on"](vddm)
        return self.access["k_on"]() * self.t_edge_ns(vddm) * (0.5 - share)

    def c_bitline_ff(self, vddm):
        return self.access["c_bitline_ff"](vddm)

    def v_trip(self, vddm):
        return self.access["v_trip"](vddm)

    def i_read_ua(self, vddm):
        """The read stack of the selected cell and the row's VG driver in series."""
        return self.access["i_read_ua"](vddm)

    def t_bitline_ns(self, vddm):
        """C_BL * (VDDM - V_trip) / I_read"""
        swing = vddm - self.v_trip(vddm)
        return self.c_bitline_ff(vddm) * swing / self.i_read_ua(vddm)

    def t_sense_ns(self, vddm):
        """Bit line at the trip to SQ at VDDM / 2: the sense inverter charges C_SQ, the
        level-up's set NMOS gate."""
        c_sq, i_sense = self.access["c_sq_ff"](), self.access["i_sense_ua"](vddm)
        return c_sq * (vddm / 2) / i_sense

    def t_set_ns(self, vddm, vddl):
        """SQ1 high: the set NMOS (gate at VDDM) pulls the latch node C_LATCH from VDDL to
        VDDL / 2 against k_fight of the VDDL PMOS current I_p (the latch PMOS's fight less
        the DO inverter's pull-up, fitted); DO rises."""
        c_latch = self.access["c_latch_ff"]()
        net = (self.access["i_set_ua"](vddm)
               - self.access["k_fight"]() * self.access["i_latch_p_ua"](vddl))
        if net <= 0:
            raise ModelError(f"VDDM {vddm:.3f} V, VDDL {vddl:.3f} V: the latch PMOS holds "
                             "against the set NMOS")
        return c_latch * (vddl / 2) / net

    def t_lvlup_ns(self, vddm, vddl):
        """SQ at VDDM / 2 to DO at VDDL / 2, the later of the two directions: reset is the
        same fight on the other node, then the latch PMOS alone charges C_LATCH to VDDL / 2
        and DO falls."""
        c_latch, i_p = self.access["c_latch_ff"](), self.access["i_latch_p_ua"](vddl)
        if i_p <= 0:
            raise ModelError(f"VDDL {vddl:.3f} V: the latch PMOS carries no current")
        return self.t_set_ns(vddm, vddl) + c_latch * (vddl / 2) / i_p

    def terms_ns(self, vddm, vddl):
        return {"t_row": self.t_row_ns(vddm), "t_on": self.t_on_ns(vddm),
                "t_bitline": self.t_bitline_ns(vddm), "t_sense": self.t_sense_ns(vddm),
                "t_lvlup": self.t_lvlup_ns(vddm, vddl)}

    def t_access_ns(self, mode, vddm, vddl):
        check_mode(mode)
        return sum(self.terms_ns(vddm, vddl).values())

    # FAILURE
    def log10_p_fail_bit(self, mode, vddm):
        check_mode(mode)
        if self.failure is None:
            raise ModelError("this model was fitted without the mismatch samples")
        law = self.failure
        write = log10_tail(law["write_mean_mv"](vddm), law["write_sigma_mv"](vddm))
        hold = log10_tail(law["hold_mean_mv"](vddm), law["hold_sigma_mv"](vddm))

        # The selected stack must take its bit line to the trip within the window left
        # after the row, sense and latch; the opposite stacks' leakage must not. Both
        # currents are log-normal (a threshold mismatch moves them by a factor), so the
        # tails are taken on ln(I).
        window = self.read_window_ns[mode]
        swing = vddm - self.v_trip(vddm)
        charge = self.c_bitline_ff(vddm) * swing                         # fF V = fC
        left = window - self.t_row_ns(vddm) - self.t_sense_ns(vddm) - self.t_lvlup_ns(vddm, self.vddl)
        ln_on = math.log(self.i_read_ua(vddm))
        slow = (log10_tail(ln_on - math.log(charge / left), law["read_on_ln_sigma"](vddm))
                if left > 0 else 0.0)
        droop = log10_tail(math.log(charge / window) - law["read_off_ln_mean"](vddm),
                           law["read_off_ln_sigma"](vddm))
        read = log10_sum([slow, droop])
        return {"write": write, "hold": hold, "read": read,
                "total": min(0.0, log10_sum([write, hold, read]))}

    def p_fail_bit(self, mode, vddm):
        return {name: 10 ** value for name, value in self.log10_p_fail_bit(mode, vddm).items()}

    def log10_yield_loss(self, mode, vddm, bits=ARRAY_BITS):
        """log10(1 - (1 - P)**bits)"""
        return log10_array_loss(self.log10_p_fail_bit(mode, vddm)["total"], bits)

    def array_yield(self, mode, vddm, bits=ARRAY_BITS):
        return 1 - 10 ** self.log10_yield_loss(mode, vddm, bits)

    def lowest_vddm(self, mode, target_yield, bits=ARRAY_BITS):
        """Lowest VDDM in the fitted range whose array yield reaches the target."""
        low, high = self.failure_range
        loss = math.log10(1 - target_yield)
        if self.log10_yield_loss(mode, high, bits) > loss:
            raise ModelError(f"{mode}: yield {target_yield} is not reached even at {high} V")
        if self.log10_yield_loss(mode, low, bits) <= loss:
            return low
        for _ in range(60):
            middle = (low + high) / 2
            if self.log10_yield_loss(mode, middle, bits) <= loss:
                high = middle
            else:
                low = middle
        return high

    @property
    def failure_range(self):
        return tuple(self.failure["range_v"])

    # FILES
    def to_json(self, path):
        data = {
            "corner": self.corner,
            "vddl": self.vddl,
            "access": {name: law.to_dict() for name, law in self.access.items()},
            "failure": None if self.failure is None else {
                name: (law if name == "range_v" else law.to_dict())
                for name, law in self.failure.items()},
            "read_window_ns": self.read_window_ns,
            "points": self.points,
            "transistor": self.transistor,
        }
        with open(path, "w") as handle:
            json.dump(data, handle, indent=1)

    @classmethod
    def from_json(cls, path):
        with open(path) as handle:
            data = json.load(handle)
        try:
            access = {name: law_from_dict(law) for name, law in data["access"].items()}
            failure = data["failure"]
            if failure is not None:
                failure = {name: (law if name == "range_v" else law_from_dict(law))
                           for name, law in failure.items()}
            return cls(data["corner"], data["vddl"], access, failure, data["read_window_ns"],
                       data["points"], data["transistor"])
        except (KeyError, TypeError) as error:
            raise ModelError(f"{path}: not a model file ({error})")


def law_from_dict(data):
    laws = {"k*(V-vt)^a": PowerLaw, "y0+slope*V": Line, "c": Constant,
            "b*(1-v_on/V)": TurnOnShare}
    if data.get("law") not in laws:
        raise ModelError(f"unknown law {data.get('law')!r}")
    return laws[data["law"]].from_dict(data)


def check_mode(mode):
    if mode not in MODES:
        raise ModelError(f"mode is 'fast' or 'low', not {mode!r}")


# FIT FROM BLOCK POINTS
def fit_current(volts, c_ff, swing, delays_ns):
    """The driver's current law from its delays: I = C * swing(V) / t, then k * (V - vt)**a."""
    if any(not (math.isfinite(t) and t > 0) for t in delays_ns):
        raise ModelError("a block delay is not positive and finite")
    return PowerLaw.fit(volts, [c_ff * swing(v) / t for v, t in zip(volts, delays_ns)])


def fit_select(volts, c_ff, delays_ns, steps=60):
    """t_select = t_RE + C_SEL * (V / 2) / I_select: the fanout waits on RE, whose edge comes
    from a buffer on VDDL and does not scale with VDDM. t_RE >= 0 over a grid, the
    current's law for each; least squares of the relative delay."""
    if any(not (math.isfinite(t) and t > 0) for t in delays_ns):
        raise ModelError("a block delay is not positive and finite")
    best = None
    for step in range(steps):
        t_re = 0.98 * min(delays_ns) * step / steps
        law = fit_current(volts, c_ff, lambda v: v / 2, [t - t_re for t in delays_ns])
        error = sum(((t_re + c_ff * v / 2 / law(v)) / t - 1) ** 2 for v, t in zip(volts, delays_ns))
        if best is None or error < best[0]:
            best = (error, law, t_re)
    return best[1], best[2]


def fit_set(latches, c_latch, i_latch_p):
    """The set NMOS's law and the share k_fight of the VDDL PMOS current that the set
    direction sees, over a grid of k_fight: I_set = C * VDDL / (2 t_set) + k_fight * I_p."""
    best = None
    for step in range(41):
        fight = -1.0 + step * 0.05
        volts = [p["vddm"] for p in latches]
        needs = [c_latch * (p["vddl"] / 2) / p["t_set_ns"] + fight * i_latch_p(p["vddl"])
                 for p in latches]
        if min(needs) <= 0:
            continue
        law = PowerLaw.fit(volts, needs)
        error = sum(math.log(law(v) / y) ** 2 for v, y in zip(volts, needs))
        if best is None or error < best[0]:
            best = (error, law, fight)
    if best is None:
        raise ModelError("no set current fits the latch's points")
    return best[1], best[2]


def fit_access(blocks, latches, loads):
    """blocks: per VDDM point, the block figures of the bench (see rawbit.modelbench);
    latches: per VDDM and VDDL, the level-up deck's set and reset times;
    loads: the C of each term's node, in fF, from the netlist."""
    volts = [row["vddm"] for row in blocks]
    column = lambda name: [row[name] for row in blocks]
    half = lambda v: v / 2
    # the latch: reset less set is the PMOS alone charging C_LATCH to VDDL / 2
    c_latch = loads["c_latch_ff"]
    pmos = []
    for point in latches:
        vddl, t_set, t_reset = point["vddl"], point["t_set_ns"], point["t_reset_ns"]
        if not (math.isfinite(t_set) and math.isfinite(t_reset) and 0 < t_set < t_reset):
            raise ModelError(f"latch at VDDM {point['vddm']} V, VDDL {vddl} V: set {t_set} ns, "
                             f"reset {t_reset} ns")
        pmos.append({"vddl": vddl, "i": c_latch * (vddl / 2) / (t_reset - t_set)})
    i_latch_p = Line.fit([p["vddl"] for p in pmos], [p["i"] for p in pmos])
    i_set, fight = fit_set(latches, c_latch, i_latch_p)
    access = {name: Constant(loads[name])
              for name in ("c_select_ff", "c_wlr_ff", "c_sq_ff", "c_latch_ff")}
    i_select, t_re = fit_select(volts, loads["c_select_ff"], column("t_select_ns"))
    access.update({
        "t_re_ns": Constant(t_re),
        "i_select_ua": i_select,
        "i_row_ua": fit_current(volts, loads["c_wlr_ff"], half, column("t_driver_ns")),
        "i_edge_ua": fit_current(volts, loads["c_wlr_ff"], lambda v: v, column("t_edge_ns")),
        "c_bitline_ff": Line.fit(volts, column("c_bitline_ff")),
        "v_trip": Line.fit(volts, column("v_trip")),
        "i_read_ua": PowerLaw.fit(volts, column("i_read_ua")),
        "f_on": TurnOnShare.fit(volts, column("f_on")),
        "i_sense_ua": fit_current(volts, loads["c_sq_ff"], half, column("t_sense_ns")),
        "i_set_ua": i_set,
        "i_latch_p_ua": i_latch_p,
        "k_fight": Constant(fight),
        "k_on": Constant(1.0),
    })
    # k_on: least squares of the turn-on against the chain's bit-line time less C dV / I,
    # each point weighed by its whole read path
    partial = Model("fit", None, access)
    rows = []
    for row in blocks:
        v = row["vddm"]
        measured = row["t_bitline_chain_ns"] - partial.t_bitline_ns(v)
        rows.append((partial.t_on_ns(v), measured, row["t_chain_ns"]))
    top = sum(f * t / w ** 2 for f, t, w in rows)
    bottom = sum(f * f / w ** 2 for f, _, w in rows)
    if bottom <= 0:
        raise ModelError("the WLR edge gives no turn-on to fit")
    access["k_on"] = Constant(top / bottom)
    return access


def logs(currents):
    if not all(math.isfinite(value) and value > 0 for value in currents):
        raise ModelError("a read current is not positive and finite")
    return [math.log(value) for value in currents]


def fit_failure(samples):
    """samples: per supply, lists wm_mv, snm_mv, i_on_ua and i_off_ua of the mismatch runs."""
    if len(samples) < 3:
        raise ModelError(f"mismatch samples at {len(samples)} supplies, 3 needed")
    volts = [row["vddm"] for row in samples]
    laws = {}
    for name, key in (("write", "wm_mv"), ("hold", "snm_mv")):
        stats = [mean_and_sigma(row[key]) for row in samples]
        laws[f"{name}_mean_mv"] = Line.fit(volts, [mean for mean, _ in stats])
        laws[f"{name}_sigma_mv"] = PowerLaw.fit(volts, [sigma for _, sigma in stats])
    on = [mean_and_sigma(logs(row["i_on_ua"])) for row in samples]
    laws["read_on_ln_sigma"] = PowerLaw.fit(volts, [sigma for _, sigma in on])
    off = [mean_and_sigma(logs(row["i_off_ua"])) for row in samples]
    laws["read_off_ln_mean"] = Line.fit(volts, [mean for mean, _ in off])
    laws["read_off_ln_sigma"] = PowerLaw.fit(volts, [sigma for _, sigma in off])
    laws["range_v"] = [min(volts), max(volts)]
    return laws
