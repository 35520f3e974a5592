# ------------------------------------------------------------------------------
# model.py  behavioural model of the charge-imbalance meter
# ------------------------------------------------------------------------------
"""A record's reading from the charges of its phases.

The reading of a four-pair record is the accumulator gain times the signed
sum, over the ABBA order, of the difference of the two follower outputs
after each pair:

    V = G * sum_k s_k * (F_A(VRST - dV_A,k) - F_B(VRST - dV_B,k))

with s = (-1, +1, +1, -1).  Each phase's copied charge lowers the capacitor
that the order gives it by

    dV = (Q_copy + q_inj + q_leak) / C

and every term below sets one part of that sum.  A Fit holds the block
figures at one corner (nakim/modelbench.py takes them from block
simulations); a Mismatch holds the differences between the A and B sides,
which are zero at a corner run.
"""

import math
from dataclasses import dataclass, field

import numpy as np

BOLTZMANN = 1.380649e-23

# --- record timing ------------------------------------------------------------

PAIRS = 4
ORDER = (0, 1, 1, 0)           # 0: cathodic phase on A, 1: cathodic phase on B
SIGN = (-1, +1, +1, -1)        # sampling sign of each pair
PHASE = 500e-6
GAP = 50e-6
PAIR = 2e-3
CLOCK = 50e-6
SAMPLE_AFTER = 2 * CLOCK       # sampling at E+2
RESET = 10 * CLOCK             # capacitor reset, E+6 to E+16

# --- electrode and bridge -----------------------------------------------------

RAIL = 3.6
SERIES = 10e3                  # RS
WALL = 100e-9                  # CW
SHUNT = 1e6                    # RW
BRIDGE = 20.0                  # each closed bridge switch


class ModelError(Exception):
    """A fit table or a record that the model cannot use."""


# --- fitted blocks ------------------------------------------------------------

@dataclass
class Fit:
    """Block figures at one corner; defaults describe an ideal meter."""

    corner: str = "ideal"
    temperature: float = 27.0                      # C
    vrst: float = 2.76                             # capacitor reset level (V)
    drain: np.ndarray = field(default_factory=lambda: np.array([1.0, 3.5]))
    ratio_15u: np.ndarray = field(default_factory=lambda: np.array([1e-3, 1e-3]))
    ratio_150u: np.ndarray = field(default_factory=lambda: np.array([1e-3, 1e-3]))
    level: np.ndarray = field(default_factory=lambda: np.array([0.0, 3.6]))
    output_15u: np.ndarray = field(default_factory=lambda: np.array([1.0, 1.0]))
    output_150u: np.ndarray = field(default_factory=lambda: np.array([1.0, 1.0]))
    ca: float = 50e-12
    cb: float = 50e-12
    follower_in: np.ndarray = field(default_factory=lambda: np.array([0.0, 3.6]))
    follower_out: np.ndarray = field(default_factory=lambda: np.array([0.0, 3.6]))
    cs: float = 8e-12
    ci: float = 1e-12
    injection_level: np.ndarray = field(default_factory=lambda: np.array([0.0, 3.6]))
    injection: np.ndarray = field(default_factory=lambda: np.array([0.0, 0.0]))
    reset_charge: float = 0.0                      # left on each plate as its reset opens (C)
    coupling: float = 0.0                          # share of one plate's fall that the other follows
    leakage_level: np.ndarray = field(default_factory=lambda: np.array([0.0, 3.6]))
    leakage: np.ndarray = field(default_factory=lambda: np.array([0.0, 0.0]))
    parked: float = 0.0                            # current of the parked sink (A)
    settling_cathodic: np.ndarray = field(default_factory=lambda: np.array([0.0, 0.0]))  # at 15 and 150 uA
    settling_anodic: np.ndarray = field(default_factory=lambda: np.array([0.0, 0.0]))
    readout: np.ndarray = field(default_factory=lambda: np.array([0.0, 0.0]))           # at 15 and 150 uA (V)
    noise_frequency: np.ndarray = field(default_factory=lambda: np.array([1.0, 1e8]))
    copy_noise_15u: np.ndarray = field(default_factory=lambda: np.array([0.0, 0.0]))
    copy_noise_150u: np.ndarray = field(default_factory=lambda: np.array([0.0, 0.0]))
    sampled_noise: np.ndarray = field(default_factory=lambda: np.array([0.0, 0.0]))

    def gain(self):
        """Accumulator gain G = Cs / Ci."""
        return self.cs / self.ci


@dataclass
class Mismatch:
    """B side against A side."""

    capacitor: float = 0.0         # CB / CA - 1
    follower_gain: float = 0.0     # g_B / g_A - 1
    follower_offset: float = 0.0   # F_B - F_A at equal inputs (V)
    copy_ratio: float = 0.0        # anodic against cathodic copy ratio - 1
    settling: float = 0.0          # anodic settling share less the corner's, at the record's current


NO_MISMATCH = Mismatch()


@dataclass
class Phase:
    charge: float      # charge of the phase at the electrode (C), positive
    drain: float       # mean SNKD through the phase (V)


@dataclass
class Pair:
    cathodic: Phase
    anodic: Phase
    cathodic_first: bool = True


# Every term of the model, by name; a reading can be taken with any subset.
TERMS = ("copy_ratio", "output_impedance", "capacitor_mismatch", "follower_mismatch",
         "injection", "coupling", "leakage", "parked_sink", "settling", "readout")


# --- terms --------------------------------------------------------------------

def table_at(level, levels, values, name):
    """A fitted table read at one level; a level outside the table's sweep fails."""
    if not levels[0] <= level <= levels[-1]:
        raise ModelError(f"{name}: {level:.4g} V lies outside its sweep ({levels[0]:.4g} to {levels[-1]:.4g} V)")
    return float(np.interp(level, levels, values))


def by_current(values, current):
    """A figure fitted at 15 and 150 uA, read on the line through both in log current."""
    share = (math.log(current) - math.log(15e-6)) / (math.log(150e-6) - math.log(15e-6))
    return float(values[0] + (values[1] - values[0]) * float(np.clip(share, 0.0, 1.0)))


def copy_ratio(fit, drain, current, terms=TERMS):
    """Copy-to-sink ratio r(SNKD, I).

    r is read from the DC sweep of SNKD from 1.0 to 3.5 V at 15 and 150 uA
    (sink, copy and both loop amplifiers on the bias cell), and interpolated
    in log current between the two.  Without the term, r is its value at
    2.25 V.
    """
    if "copy_ratio" not in terms:
        drain = 2.25
    low = float(np.interp(drain, fit.drain, fit.ratio_15u))
    high = float(np.interp(drain, fit.drain, fit.ratio_150u))
    share = (math.log(current) - math.log(15e-6)) / (math.log(150e-6) - math.log(15e-6))
    return low + (high - low) * float(np.clip(share, 0.0, 1.0))


def output_factor(fit, level, current, terms=TERMS):
    """Copy current at ICPY = level over its value at VRST, h(V) = I(V) / I(VRST).

    From the DC sweep of the ICPY level at SNKD = 2.25 V.  The copy's finite
    output impedance makes the copied charge depend on how far its capacitor
    has fallen.
    """
    if "output_impedance" not in terms:
        return 1.0
    table = fit.output_150u if current > 47e-6 else fit.output_15u
    reference = table_at(fit.vrst, fit.level, table, "copy output")
    return table_at(level, fit.level, table, "copy output") / reference


def settling(fit, cathodic, current, terms=TERMS):
    """Share s of a phase's copied charge that the sink and copy loops add at its edges.

    s = Q_cp / (r(V) <h> Q) - 1, from the edges transient: the sink and copy
    with their loop amplifiers on the bias cell, parked and released by the
    sequencer, carry one balanced pair from the bench stimulator's DAC,
    bridge and electrode, with ICPY moved down each phase's ramp
    (benches/model_edges.sp).  Q_cp is the copy's charge of the phase, Q
    the electrode's, r(V) the DC ratio at the phase's mean SNKD and <h> the
    mean output factor over the ramp.  Taken at 15 and 150 uA for each kind
    of phase.
    """
    if "settling" not in terms:
        return 0.0
    return by_current(fit.settling_cathodic if cathodic else fit.settling_anodic, current)


def copied_charge(fit, phase, current, capacitance, ratio_error=0.0, terms=TERMS, start=0.0):
    """Charge that one phase takes from its capacitor.

    Q_copy = r(SNKD) (1 + e) (1 + s) Q <h>, with s the phase's settling
    share, <h> the mean of h(V) over the ramp of the capacitor from VRST to
    VRST - dV, and dV = Q_copy / C solved by repeated substitution.
    """
    plain = copy_ratio(fit, phase.drain, current, terms) * (1.0 + ratio_error) * (1.0 + start) * phase.charge
    copied = plain
    for _ in range(3):
        ramp = np.linspace(fit.vrst, fit.vrst - copied / capacitance, 9)
        copied = plain * float(np.mean([output_factor(fit, level, current, terms) for level in ramp]))
    return copied


def injection(fit, level, terms=TERMS):
    """Charge taken from a capacitor by its route closing and opening (C).

    From the switch transient: a capacitor is routed to an ideal copy
    stand-in for one phase, and q = C dV - I T is what is left once the
    route opens, at the phase's end level, taken on the line through the
    runs at 150 and 15 nA.  It holds the charge that ICPY's
    own capacitance gives up as it follows the plate down, since park
    recharges ICPY from VRST; the level is the plate's own end, so a plate
    that starts under VRST (coupled down by the pair's other phase) gets
    ICPY's share of that start too.
    """
    if "injection" not in terms:
        return 0.0
    (low, high), (at_low, at_high) = fit.injection_level, fit.injection
    return float(at_low + (at_high - at_low) * (level - low) / (high - low))


def reset_step(fit, terms=TERMS):
    """Charge left on each plate as its reset switch opens (C), the same every pair."""
    return fit.reset_charge if "injection" in terms else 0.0


def coupling(fit, terms=TERMS):
    """Share k of one plate's fall that the other follows through their coupling capacitance.

    From the switch transient, where CB floats while CA takes a phase.  It
    lowers the gain by k and cancels in a balanced record.
    """
    return fit.coupling if "coupling" in terms else 0.0


def leaked_charge(fit, level, duration, terms=TERMS):
    """Charge that leaks from a held capacitor, q = I_leak(V) t (C).

    From the DC sweep of the held plates at the corner's temperature: the
    current that holds each at every level with the integrator's switches
    open.
    """
    if "leakage" not in terms:
        return 0.0
    return table_at(level, fit.leakage_level, fit.leakage, "leakage") * duration


def follower(fit, level, side, mismatch=NO_MISMATCH, terms=TERMS):
    """Follower output F(V) from the DC transfer; side B carries the mismatch."""
    out = table_at(level, fit.follower_in, fit.follower_out, "follower")
    if side == "B" and "follower_mismatch" in terms:
        out = out * (1.0 + mismatch.follower_gain) + mismatch.follower_offset
    return out


def readout_residue(fit, current, terms=TERMS):
    """Reading that the accumulator adds to a record by itself (V).

    V_acc is the reading of a record on the readout alone (reference, bias,
    followers, accumulator, OTA, sequencer and level shifters) with both
    plates held on one source at the level a balanced pair leaves them, at
    15 and 150 uA (benches/model_readout.sp).  It holds the charge of the
    sampling, transfer, autozero and reset switches and the OTA offset that
    the autozero leaves.  Only make budget-check fits it; elsewhere it is
    zero and left out of the printed budget.
    """
    return by_current(fit.readout, current) if "readout" in terms else 0.0


def parked_charge(fit, terms=TERMS):
    """Electrode charge through the parked sink over the gap after each pair (C).

    From the operating point of the parked sink with SNKD at 3.3 V.  The
    meter never sees it, so it is an error of the reading against the
    electrode, in the anodic direction.
    """
    if "parked_sink" not in terms:
        return 0.0
    return fit.parked * (PAIR - 2 * PHASE - GAP)


# --- electrode ----------------------------------------------------------------

def drain_levels(current, charges, wall=0.0):
    """Mean SNKD of each phase of a train of pairs, and the wall voltage after it.

    charges is a list of (cathodic, anodic) electrode charges.  The wall
    voltage u (EL2 against the electrode node) follows CW shunted by RW:
    through a phase of charge Q it moves as

        u(T) = u(0) e + (Q / T) RW (1 - e),   e = exp(-T / RW CW)

    rising when cathodic and falling when anodic, and between phases it
    decays through RW.  SNKD is the rail less the drops of RS and the
    bridge, less u when cathodic and plus u when anodic, taken at the mean
    of u over the phase.
    """
    tau = SHUNT * WALL
    drop = current * (SERIES + 2 * BRIDGE)
    through = math.exp(-PHASE / tau)
    levels = []
    for cathodic, anodic in charges:
        end = wall * through + cathodic / PHASE * SHUNT * (1 - through)
        mean_cathodic = RAIL - drop - 0.5 * (wall + end)
        wall = end * math.exp(-GAP / tau)
        end = wall * through - anodic / PHASE * SHUNT * (1 - through)
        mean_anodic = RAIL - drop + 0.5 * (wall + end)
        wall = end * math.exp(-(PAIR - 2 * PHASE - GAP) / tau)
        levels.append((mean_cathodic, mean_anodic))
    return levels, wall


def record_pairs(current, imbalance, wall=0.0):
    """The four pairs of a record at one current and imbalance, from a given wall voltage."""
    cathodic = current * PHASE
    anodic = cathodic * (1.0 - imbalance)
    levels, wall = drain_levels(current, [(cathodic, anodic)] * PAIRS, wall)
    pairs = [Pair(Phase(cathodic, drain_c), Phase(anodic, drain_a)) for drain_c, drain_a in levels]
    return pairs, wall


# --- record -------------------------------------------------------------------

def capacitors(fit, mismatch=NO_MISMATCH, terms=TERMS):
    cb = fit.cb * (1.0 + mismatch.capacitor) if "capacitor_mismatch" in terms else fit.ca
    return {"A": fit.ca, "B": cb}


def pair_difference(fit, pair, order, current, mismatch=NO_MISMATCH, terms=TERMS):
    """F_A - F_B after one pair, with the order bit's routing."""
    sizes = capacitors(fit, mismatch, terms)
    cathodic_on = "A" if order == 0 else "B"
    anodic_on = "B" if order == 0 else "A"
    ratio_error = mismatch.copy_ratio if "copy_ratio" in terms else 0.0
    spread = mismatch.settling if "settling" in terms else 0.0
    phases = [(pair.cathodic, cathodic_on, 0.0, settling(fit, True, current, terms)),
              (pair.anodic, anodic_on, ratio_error, settling(fit, False, current, terms) + spread)]
    if not pair.cathodic_first:
        phases.reverse()
    fall = {side: reset_step(fit, terms) / sizes[side] for side in sizes}
    share = coupling(fit, terms)
    for index, (phase, side, error, start) in enumerate(phases):
        taken = copied_charge(fit, phase, current, sizes[side], error, terms, start)
        # The second phase's plate starts under VRST by what the first coupled into it
        end = fit.vrst - fall[side] - taken / sizes[side]
        taken += injection(fit, end, terms)
        held = SAMPLE_AFTER + (PHASE + GAP if index == 0 else 0.0)
        taken += leaked_charge(fit, end, held, terms)
        fall[side] += taken / sizes[side]
        fall["B" if side == "A" else "A"] += share * taken / sizes[side]
    return (follower(fit, fit.vrst - fall["A"], "A", mismatch, terms)
            - follower(fit, fit.vrst - fall["B"], "B", mismatch, terms))


def reading(fit, pairs, current, mismatch=NO_MISMATCH, terms=TERMS, order=ORDER, sign=SIGN):
    """Differential reading of a record of four pairs (V)."""
    if len(pairs) != PAIRS:
        raise ModelError(f"a record has {PAIRS} pairs, not {len(pairs)}")
    total = 0.0
    for pair, bit, weight in zip(pairs, order, sign):
        total += weight * pair_difference(fit, pair, bit, current, mismatch, terms)
    return fit.gain() * total + readout_residue(fit, current, terms)


def net_charge(pairs, fit=None, terms=TERMS):
    """Net imbalance at the electrode over a record, with the parked sink's share (C)."""
    net = sum(pair.cathodic.charge - pair.anodic.charge for pair in pairs)
    if fit is not None:
        net -= PAIRS * parked_charge(fit, terms)
    return net


def follower_slope(fit, current=150e-6):
    """Mean follower gain g over a phase's swing at the given current."""
    low = fit.vrst - current * PHASE * copy_ratio(fit, 2.25, current) / fit.ca
    return (follower(fit, fit.vrst, "A") - follower(fit, low, "A")) / (fit.vrst - low)


def ideal_gain(fit, current=150e-6):
    """Reading per coulomb of net imbalance of the ideal equation, G g r / C (V/C)."""
    return fit.gain() * follower_slope(fit, current) * copy_ratio(fit, 2.25, current) / fit.ca


def gain(fit, current=150e-6, imbalance=0.01, terms=TERMS):
    """Reading per coulomb from a +imbalance and a -imbalance record (V/C)."""
    positive, _ = record_pairs(current, imbalance)
    negative, _ = record_pairs(current, -imbalance)
    charge = net_charge(positive) - net_charge(negative)
    return (reading(fit, positive, current, terms=terms)
            - reading(fit, negative, current, terms=terms)) / charge


# --- error budget -------------------------------------------------------------

def budget(fit, current, mismatch=NO_MISMATCH, imbalance=0.0, terms=TERMS):
    """Each term's signed share of a balanced record, in % of four pulse charges.

    A term's share is the reading with that term alone, turned into charge
    at the gain of the ideal equation, less the electrode's net charge;
    "total" takes all of the given terms at once.  The parked sink's share
    is charge that the electrode takes and the meter never sees.
    """
    unknown = set(terms) - set(TERMS)
    if unknown:
        raise ModelError(f"no term {', '.join(sorted(unknown))}")
    pairs, _ = record_pairs(current, imbalance)
    pulse = PAIRS * current * PHASE
    per_coulomb = gain(fit, current, terms=())
    shares = {}
    for term in terms:
        seen = reading(fit, pairs, current, mismatch, terms=(term,)) / per_coulomb
        shares[term] = (seen - net_charge(pairs, fit, terms=(term,))) / pulse * 100
    seen = reading(fit, pairs, current, mismatch, terms=terms) / per_coulomb
    shares["total"] = (seen - net_charge(pairs, fit, terms=terms)) / pulse * 100
    return shares


# --- noise --------------------------------------------------------------------

FINE_STEP = 2.0                # Hz, linear grid below FINE_TOP
FINE_TOP = 100e3               # Hz
TAIL_POINTS = 1000             # a decade, geometric grid above FINE_TOP


def phase_edges():
    """Times and steps of the copy's weighting: +1 through each cathodic phase, -1 through each anodic one."""
    times, steps = [], []
    for pair in range(PAIRS):
        for offset, weight in ((0.0, 1.0), (PHASE + GAP, -1.0)):
            start = pair * PAIR + offset
            times += [start, start + PHASE]
            steps += [weight, -weight]
    return np.array(times), np.array(steps)


def sample_times():
    """Times and signs at which the accumulator samples FA - FB over a record."""
    return np.arange(PAIRS) * PAIR, np.array(SIGN, dtype=float)


def window_weight(frequency):
    """|W(f)|^2 of the copy's weighting, W(f) = sum_j c_j exp(-j w t_j) / (j w) over its steps c_j."""
    return spectral_weight(frequency, *phase_edges(), order=1)


def spectral_weight(frequency, times, weights, order):
    """|sum_j c_j exp(-j w t_j)|^2 / w^(2 order): order 1 for steps of a window, 0 for samples."""
    omega = 2 * np.pi * np.asarray(frequency, dtype=float)
    total = np.zeros_like(omega, dtype=complex)
    for time, weight in zip(times, weights):
        total += weight * np.exp(-1j * omega * time)
    return np.abs(total) ** 2 / omega ** (2 * order)


def weighted_variance(frequency, density, times, weights, order):
    """Variance of a noise weighted in time, integral of S(f) |W(f)|^2 over f.

    S is the one-sided power density, density squared, taken between the
    points of `.noise dec 10` by interpolation in log-log.  |W|^2 ripples
    every 1/(record) in frequency, so below FINE_TOP it is taken exactly on
    a linear grid of FINE_STEP; above, it is replaced by its band average,
    sum c_j^2 / w^(2 order), on a geometric grid.
    """
    frequency = np.asarray(frequency, dtype=float)
    density = np.asarray(density, dtype=float)
    if frequency.ndim != 1 or frequency.shape != density.shape or len(frequency) < 2:
        raise ModelError("a noise density needs one value at each of two or more frequencies")
    if np.any(frequency <= 0) or np.any(np.diff(frequency) <= 0):
        raise ModelError("noise frequencies must be positive and rising")
    if not np.all(np.isfinite(density)) or np.any(density < 0):
        raise ModelError("a noise density must be finite and not negative")

    def power(at):
        floor = np.maximum(density ** 2, 1e-300)
        return np.exp(np.interp(np.log(at), np.log(frequency), np.log(floor)))

    top = min(FINE_TOP, frequency[-1])
    fine = np.arange(frequency[0], top, FINE_STEP)
    fine = np.append(fine, top)
    total = area(power(fine) * spectral_weight(fine, times, weights, order), fine)
    if frequency[-1] > top:
        decades = math.log10(frequency[-1] / top)
        tail = np.geomspace(top, frequency[-1], max(2, int(decades * TAIL_POINTS) + 1))
        average = np.sum(np.asarray(weights) ** 2) / (2 * np.pi * tail) ** (2 * order)
        total += area(power(tail) * average, tail)
    return total


def area(values, frequency):
    """Trapezoidal integral over frequency."""
    return float(np.sum(0.5 * (values[1:] + values[:-1]) * np.diff(frequency)))


def noise_variances(fit, current):
    """Each noise source's variance at the sampled FA - FB of a record (V^2).

    copy: the copy's error current (copy less a thousandth of the sink, 1/f
    included) weighted by the phase windows, through C and the follower
    gain.  capacitor: kT/C of both capacitor resets each pair.  sampling:
    the density of FA - FB as tracked on Cs through the sampling switches
    (followers on their bias mirrors), at the four sampling instants with
    the record's signs; it holds the switches' kT/Cs.  transfer: 2 kT/Cs
    a pair, of the switch that shorts the input plates of both Cs.
    """
    density = fit.copy_noise_150u if current > 47e-6 else fit.copy_noise_15u
    charge = weighted_variance(fit.noise_frequency, density, *phase_edges(), order=1)
    thermal = BOLTZMANN * (fit.temperature + 273.15)
    slope = follower_slope(fit, current)
    return {
        "copy": (slope / fit.ca) ** 2 * charge,
        "capacitor": slope ** 2 * PAIRS * 2 * thermal / fit.ca,
        "sampling": weighted_variance(fit.noise_frequency, fit.sampled_noise, *sample_times(), order=0),
        "transfer": PAIRS * 2 * thermal / fit.cs,
    }


def noise_sigma(fit, current):
    """Estimated sigma of a record's reading (V), from .noise and kT/C.

    The OTA's own noise is not included, and noise is taken as stationary
    through the phases.  This is an estimate: ngspice has no periodic noise
    analysis.
    """
    return fit.gain() * math.sqrt(sum(noise_variances(fit, current).values()))


def snr(fit, imbalance=1e-4, current=150e-6):
    """Reading of an imbalance over the noise sigma of a record."""
    pulse = PAIRS * current * PHASE
    return abs(gain(fit, current) * imbalance * pulse) / noise_sigma(fit, current)


# --- fit tables ---------------------------------------------------------------

def fit_to_dict(fit):
    return {name: (value.tolist() if isinstance(value, np.ndarray) else value)
            for name, value in fit.__dict__.items()}


def fit_from_dict(values):
    """A Fit from its table; a missing, extra or non-numeric entry fails."""
    names = set(Fit.__dataclass_fields__)
    if set(values) != names:
        missing = sorted(names - set(values))
        extra = sorted(set(values) - names)
        raise ModelError(f"fit table: missing {missing}, unknown {extra}")
    fields = {}
    for name, value in values.items():
        if name == "corner":
            fields[name] = str(value)
            continue
        try:
            array = np.asarray(value, dtype=float)
        except (TypeError, ValueError) as error:
            raise ModelError(f"fit table: {name} is not numeric") from error
        if not np.all(np.isfinite(array)):
            raise ModelError(f"fit table: {name} is not finite")
        fields[name] = float(array) if array.ndim == 0 else array
    return Fit(**fields)
