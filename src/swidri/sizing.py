"""Driver sizing by logical effort, in SI units.

Equation numbers are those of Section III of "0.18-um CMOS Driver Optimization for Maximum Data
Rate under Power and Area Constraints", called the sizing paper here.
"""

import math
from dataclasses import dataclass


class SizingError(Exception):
    pass


@dataclass(frozen=True)
class Process:
    name: str
    p_inv: float
    tau: float
    c_gate: float   # F per m of Wn + Wp, the paper's C_ox L_min
    c_p: float      # F per m of Wn, before the (1 + beta) factor of (7)
    j_dn: float     # A per m of NMOS width
    vdd: float
    beta: float


# Section III of the sizing paper, 0.18 um
PAPER = Process(
    name="sizing paper, 0.18 um",
    p_inv=2.33,
    tau=8e-12,
    c_gate=8.8e-3 * 0.18e-6,
    c_p=0.9e-9,
    j_dn=0.38e-3 / 1e-6,
    vdd=1.8,
    beta=2.5,
)
PAPER_FIRST_STAGE = (1.7e-6, 4.3e-6)
PAPER_LOAD = 300e-15

# Table I of the sizing paper, (Wn, Wp) in um of the inverter chain, keyed by its stage count
PAPER_TABLE_I = {
    3: ("Driver Anode", [(1.7, 4.3), (5.5, 14.0), (17.5, 44.0)]),
    4: ("Driver Cathode", [(1.7, 4.3), (4.0, 10.0), (10.0, 25.0), (24.0, 60.0)]),
}

# Analytic columns of Tables II and III: delay ps, data rate Gb/s, rise or fall time ps, power mW
PAPER_ANALYTIC = {
    3: {"delay_ps": 133, "data_rate_gbps": 5.2, "edge_ps": 96, "power_mw": 6.4},
    4: {"delay_ps": 151, "data_rate_gbps": 6.7, "edge_ps": 74, "power_mw": 9.2},
}


def _positive(**values):
    for name, value in values.items():
        if not isinstance(value, (int, float)) or isinstance(value, bool) or not math.isfinite(value):
            raise SizingError(f"{name} is not a number: {value!r}")
        if value <= 0:
            raise SizingError(f"{name} must be positive, got {value}")


def check_process(process):
    _positive(tau=process.tau, c_gate=process.c_gate, c_p=process.c_p, j_dn=process.j_dn,
              vdd=process.vdd, beta=process.beta)


def optimum_stage_effort(p_inv):
    """rho, the root above 1 of rho (1 - ln rho) + p_inv = 0."""
    if not isinstance(p_inv, (int, float)) or not math.isfinite(p_inv):
        raise SizingError(f"p_inv is not a number: {p_inv!r}")
    if p_inv < 0:
        raise SizingError(f"p_inv must not be negative, got {p_inv}")

    def balance(rho):
        return rho * (1 - math.log(rho)) + p_inv

    # The left side falls monotonically above 1, so doubling finds the upper bracket
    high = math.e
    for _ in range(64):
        if balance(high) <= 0:
            break
        high *= 2
    else:
        raise SizingError(f"no stage effort found for p_inv {p_inv}")
    # scipy is imported here, not at the top: it takes about a second, and every `swidri` command
    # imports this module, most of them without solving for rho
    from scipy.optimize import brentq

    return brentq(balance, 1.0, high, xtol=1e-12, rtol=1e-12)


def path_effort(c_load, c_in):
    """(1): F = GBH with G = B = 1 for an inverter chain."""
    _positive(c_load=c_load, c_in=c_in)
    effort = c_load / c_in
    if effort <= 1:
        raise SizingError(f"path effort {effort:.3g} is not above 1: the load needs no driver")
    return effort


def optimum_stages(effort, rho):
    """(2): N_opt = ln F / ln rho."""
    if effort <= 1:
        raise SizingError(f"path effort {effort:.3g} is not above 1")
    if rho <= 1:
        raise SizingError(f"stage effort {rho:.3g} is not above 1")
    return math.log(effort) / math.log(rho)


def stage_count(n_opt):
    """The next whole number of stages above N_opt; a whole N_opt is kept."""
    return max(1, math.ceil(n_opt - 1e-9))


def stage_effort(effort, stages):
    """(3): f = F^(1/N)."""
    return effort ** (1 / stages)


def chain_widths(wn1, wp1, effort_per_stage, stages, beta):
    """(4): W_n,i = f W_n,i-1 and W_p,i = beta W_n,i; the first stage keeps its own W_p."""
    wn = [wn1 * effort_per_stage ** i for i in range(stages)]
    wp = [wp1] + [beta * w for w in wn[1:]]
    return wn, wp


def chain_delay(tau, stages, effort_per_stage, p_inv):
    """(5): tau N (f + p_inv)."""
    return tau * stages * (effort_per_stage + p_inv)


def parasitic_capacitance(c_p, wn_last, beta):
    """(7): C_par = C_p W_n,N (1 + beta)."""
    return c_p * wn_last * (1 + beta)


def edge_time(vdd, j_dn, wn_last, c_load, c_p, beta):
    """(6): t_f = V_DD / I_D (C_mod + C_par), with I_D = J_D,n W_n,N."""
    _positive(vdd=vdd, j_dn=j_dn, wn_last=wn_last, c_load=c_load)
    return vdd / (j_dn * wn_last) * (c_load + parasitic_capacitance(c_p, wn_last, beta))


def data_rate(vdd, j_dn, wn_last, c_load, c_p, beta):
    """(8): DR = 0.5 J_D,n W_n,N / (V_DD (C_mod + C_p W_n,N (1 + beta))), in bit/s."""
    return 0.5 / edge_time(vdd, j_dn, wn_last, c_load, c_p, beta)


def power(c_load, c_p, wn, wp, vdd, rate):
    """(9): P = (C_mod + C_p sum(W_n,i + W_p,i)) V_DD^2 DR."""
    return (c_load + c_p * (sum(wn) + sum(wp))) * vdd ** 2 * rate


def power_up(vdd, j_dn, wn_last):
    """(10): P_up = V_DD J_D,n W_n,N."""
    return vdd * j_dn * wn_last


def power_low(c_load, c_p, wn_last, beta, vdd, rate):
    """(11): P_low = (C_mod + C_p W_n,N (1 + beta)) V_DD^2 DR."""
    return (c_load + parasitic_capacitance(c_p, wn_last, beta)) * vdd ** 2 * rate


@dataclass(frozen=True)
class ChainSizing:
    path_effort: float
    rho: float
    n_opt: float
    stages: int
    stage_effort: float
    wn: list
    wp: list
    delay: float
    edge_time: float
    data_rate: float
    power: float
    power_low: float
    power_up: float

    @property
    def energy_per_bit(self):
        return self.power / self.data_rate

    def as_json(self):
        return {
            "n_opt": self.n_opt,
            "stages": self.stages,
            "stage_effort": self.stage_effort,
            "wn_um": [w * 1e6 for w in self.wn],
            "wp_um": [w * 1e6 for w in self.wp],
            "delay_ps": self.delay * 1e12,
            "data_rate_gbps": self.data_rate * 1e-9,
            "power_mw": self.power * 1e3,
            "power_low_mw": self.power_low * 1e3,
            "power_up_mw": self.power_up * 1e3,
        }


def size_chain(process, c_load, wn1, wp1, stages=None):
    """Size an inverter chain from a given first stage to a load, by (1) to (11)."""
    check_process(process)
    _positive(wn1=wn1, wp1=wp1)
    effort = path_effort(c_load, process.c_gate * (wn1 + wp1))
    rho = optimum_stage_effort(process.p_inv)
    n_opt = optimum_stages(effort, rho)
    if stages is None:
        stages = stage_count(n_opt)
    elif isinstance(stages, bool) or not isinstance(stages, int) or stages < 1:
        raise SizingError(f"the stage count must be a whole number from 1, got {stages!r}")
    f = stage_effort(effort, stages)
    wn, wp = chain_widths(wn1, wp1, f, stages, process.beta)
    rate = data_rate(process.vdd, process.j_dn, wn[-1], c_load, process.c_p, process.beta)
    return ChainSizing(
        path_effort=effort,
        rho=rho,
        n_opt=n_opt,
        stages=stages,
        stage_effort=f,
        wn=wn,
        wp=wp,
        delay=chain_delay(process.tau, stages, f, process.p_inv),
        edge_time=edge_time(process.vdd, process.j_dn, wn[-1], c_load, process.c_p, process.beta),
        data_rate=rate,
        power=power(c_load, process.c_p, wn, wp, process.vdd, rate),
        power_low=power_low(c_load, process.c_p, wn[-1], process.beta, process.vdd, rate),
        power_up=power_up(process.vdd, process.j_dn, wn[-1]),
    )


# General logical effort, for paths of gates
@dataclass(frozen=True)
class Gate:
    name: str
    g: float
    p: float
    branching: float = 1.0


@dataclass(frozen=True)
class GatePath:
    path_effort: float
    stage_effort: float
    c_in: list
    delay: float


def size_gate_path(gates, c_in, c_load, tau):
    """Equal stage effort f = (GBH)^(1/N); stage i + 1 gets C_in = f C_in,i / (g_i b_i)."""
    if not gates:
        raise SizingError("a path needs at least one gate")
    _positive(c_in=c_in, c_load=c_load, tau=tau)
    for gate in gates:
        _positive(**{f"{gate.name} g": gate.g, f"{gate.name} branching": gate.branching})
        if not isinstance(gate.p, (int, float)) or not math.isfinite(gate.p) or gate.p < 0:
            raise SizingError(f"{gate.name} p must be a number from 0, got {gate.p!r}")
    logical = math.prod(gate.g for gate in gates)
    branching = math.prod(gate.branching for gate in gates)
    effort = logical * branching * c_load / c_in
    f = effort ** (1 / len(gates))
    sizes = [c_in]
    for gate in gates[:-1]:
        sizes.append(f * sizes[-1] / (gate.g * gate.branching))
    delay = tau * (len(gates) * f + sum(gate.p for gate in gates))
    return GatePath(path_effort=effort, stage_effort=f, c_in=sizes, delay=delay)


def built_path_delay(tau, gates, c_in, c_load, slope=0.0, input_effort=None):
    """Delay of a gate path as built, tau sum (e_i + p_i) with e_i = g_i C_in,i+1 / C_in,i and the last
    gate into the load; for an inverter chain of equal efforts f this is (5).

    With a slope factor s each stage also gets tau s (e_i-1 - e_i), the part of its delay that its
    input edge adds or saves against an equal stage. e_0 is the effort of the stage that drives the
    path's input."""
    if not gates or len(gates) != len(c_in):
        raise SizingError(f"a path needs one input capacitance a gate, got {len(gates)} gates and {len(c_in)}")
    _positive(tau=tau, c_load=c_load, **{f"C_in of stage {i + 1}": c for i, c in enumerate(c_in)})
    for gate in gates:
        _positive(**{f"{gate.name} g": gate.g})
        if not isinstance(gate.p, (int, float)) or isinstance(gate.p, bool) or not math.isfinite(gate.p) \
                or gate.p < 0:
            raise SizingError(f"{gate.name} p must be a number from 0, got {gate.p!r}")
    if not isinstance(slope, (int, float)) or not math.isfinite(slope) or not 0 <= slope < 1:
        raise SizingError(f"the slope factor must lie from 0 to below 1, got {slope!r}")
    if slope:
        _positive(input_effort=input_effort)
    loads = list(c_in[1:]) + [c_load]
    efforts = [gate.g * load / c for gate, c, load in zip(gates, c_in, loads)]
    delay = sum(effort + gate.p for effort, gate in zip(efforts, gates))
    if slope:
        delay += slope * sum(before - effort for before, effort in zip([input_effort] + efforts[:-1], efforts))
    return tau * delay


def built_chain_delay(tau, p_inv, c_in, c_load, slope=0.0, input_effort=None):
    """built_path_delay of an inverter chain."""
    if not c_in:
        raise SizingError("a chain needs at least one stage")
    if not isinstance(p_inv, (int, float)) or not math.isfinite(p_inv) or p_inv < 0:
        raise SizingError(f"p_inv must be a number from 0, got {p_inv!r}")
    gates = [Gate(f"stage {i + 1}", 1.0, p_inv) for i in range(len(c_in))]
    return built_path_delay(tau, gates, c_in, c_load, slope, input_effort)


# Taper set: each stage is a whole number of one inverter of the set, never m=
TAPER_TOLERANCE = 1.25


@dataclass(frozen=True)
class TaperStage:
    exact: float     # wanted size in unit inverters
    cell: str
    size: int        # unit inverters in one cell
    count: int
    area: float      # of one cell, um2

    @property
    def built(self):
        return self.size * self.count

    @property
    def total_area(self):
        return self.area * self.count


def taper_stage(units, taper_set):
    """Build one stage of `units` unit inverters from the taper set {cell: (size, area in um2)}.

    Every candidate is n copies of one cell, with n the whole count just below or just above
    units / size. Of the candidates within a factor of TAPER_TOLERANCE of the wanted size we take the
    least area, then the nearer size; with none that near (a stage below about one swd_inv_1) the
    nearest size wins. Delay is flat near the optimum, so a stage 20 % off costs little, while the
    area is what the study ranks."""
    _positive(units=units)
    if not taper_set:
        raise SizingError("the taper set is empty")
    candidates = []
    for cell, (size, area) in taper_set.items():
        _positive(**{f"{cell} size": size, f"{cell} area": area})
        for count in sorted({max(1, math.floor(units / size)), max(1, math.ceil(units / size))}):
            candidates.append(TaperStage(units, cell, size, count, area))
    error = lambda stage: abs(math.log(stage.built / units))
    near = [stage for stage in candidates if error(stage) <= math.log(TAPER_TOLERANCE) + 1e-12]
    if near:
        return min(near, key=lambda stage: (round(stage.total_area, 6), error(stage), stage.count))
    return min(candidates, key=lambda stage: (error(stage), round(stage.total_area, 6), stage.count))
