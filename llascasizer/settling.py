# ------------------------------------------------------------------------------
# settling.py: step response of the write path into one cell
# ------------------------------------------------------------------------------
import math

import numpy as np
import scipy.integrate
import scipy.signal

from . import ToolError
from . import amplifier as amp
from . import network

# times after the track start at which the error is predicted, ns
TIMES_NS = (15, 19, 23)
STOP_NS = 60.0
EDGE_PS = 100
MAX_STEP_PS = 20
VGS_STEP_V = 0.01
VDD_V = 1.2

# fractions of the step between which the slew time is read
SLEW_FROM, SLEW_TO = 0.3, 0.7

# largest current left at a node of a steady state
RESIDUAL_A = 1e-12

# gate overdrive of an output device at its current limit
OVERDRIVE_V = 0.3

DIRECTIONS = ("up", "down")

# frequencies of the return bus's impedance with every S2 open
ZOUT_HZ = (1e6, 1e7, 3e7, 1e8, 3e8)


class SettlingError(ToolError):
    pass


# ------------------------------------------------------------------------------
# networks
# ------------------------------------------------------------------------------
def _block_nodes(design, prefix):
    return [f"{prefix}{node}" for node in design.nodes]


def path_network(write, write_op, ret, ret_op, loads, cell):
    """write_amp and ret_buf as followers, with the tracking cell between their outputs when asked.

    U drives the write amplifier's input, VREFW is quiet, and the node
    deviations are taken from the operating points of both blocks.
    """
    nodes = _block_nodes(write, "W.") + _block_nodes(ret, "R.") + (["SIG", "REF"] if cell else [])
    net = network.Network(nodes, {"W.INP": network.DRIVEN, "W.INN": f"W.{write.feedback}",
                                  "R.INP": network.GROUND, "R.INN": f"R.{ret.feedback}"})
    amp.stamp_block(net, write, write_op, "W.", loads["mim_scale"])
    amp.stamp_block(net, ret, ret_op, "R.", loads["mim_scale"])
    net.capacitance("W.OUT", network.GROUND, loads["write_bus_f"])
    net.capacitance("R.OUT", network.GROUND, loads["return_bus_f"])
    if cell:
        net.conductance("W.OUT", "SIG", 1 / loads["s1_ohm"])
        net.conductance("REF", "R.OUT", 1 / loads["s2_ohm"])
        net.capacitance("SIG", "REF", loads["cs_f"])
        net.capacitance("SIG", network.GROUND, loads["plate_sig_f"])
        net.capacitance("REF", network.GROUND, loads["plate_ref_f"])
    return net


def buses(spec, figures, corner):
    """Write bus, return bus and the corner's MIM scale, from the predicted switch figures.

    Every open S1 and S2 of the row loads its bus beside the wiring. The
    follower's decoupling capacitor is part of its design, not of the bus.
    """
    cells = spec["cells"]
    switches = figures["switches"]
    mim = figures["corners"][corner]["mim_scale"]
    write_bus = spec["buses.write_pf"] * 1e-12 + cells * switches["s1"][corner]["bus_ff"] * 1e-15
    return_bus = spec["buses.return_pf"] * 1e-12 + cells * switches["s2"][corner]["bus_ff"] * 1e-15
    return write_bus, return_bus, mim


def _ron_curve(figures, corner):
    curve = figures.get("ron_curve")
    if not isinstance(curve, list) or len(curve) < 2:
        raise SettlingError(f"the switch figures lack the Ron(S1) curve at {corner}")
    levels, ohms = np.array(curve, dtype=float).T
    if not (np.all(np.isfinite(ohms)) and np.all(ohms > 0) and np.all(np.diff(levels) > 0)):
        raise SettlingError(f"the Ron(S1) curve at {corner} is garbled")
    return levels, ohms


def cell_loads(spec, figures, corner):
    """Bus and cell elements at one corner, from the predicted switch figures.

    The open S3 and S4 load the plates. The tracking cell sits at the far
    end of both buses, so each bus's wiring resistance is carried in series
    with its switch (s1_ohm, s1_curve and s2_ohm), and the bus capacitance
    stays on the amplifier's output.
    """
    try:
        switches = {name: figures["switches"][name][corner] for name in ("s1", "s2", "s3", "s4")}
        cs_f = figures["corners"][corner]["cs_pf"] * 1e-12
        write_bus, return_bus, mim = buses(spec, figures, corner)
    except (KeyError, TypeError):
        raise SettlingError(f"the switch figures lack corner {corner}") from None
    write_ohm, return_ohm = spec["buses.write_ohm"], spec["buses.return_ohm"]
    levels, ohms = _ron_curve(switches["s1"], corner)
    return {
        "write_bus_f": write_bus,
        "return_bus_f": return_bus,
        "s1_ohm": switches["s1"]["ron_ohm"] + write_ohm,
        "s1_curve": (levels, ohms + write_ohm),
        "s2_ohm": switches["s2"]["ron_ohm"] + return_ohm,
        "cs_f": cs_f,
        "plate_sig_f": switches["s3"]["bus_ff"] * 1e-15,
        "plate_ref_f": switches["s4"]["bus_ff"] * 1e-15,
        "mim_scale": mim,
    }


# ------------------------------------------------------------------------------
# large-signal devices
# ------------------------------------------------------------------------------
class Devices:
    """Drain currents of every transistor of a network against its gate voltage.

    Each current follows the table's curve in VGS at the device's own VDS and
    VSB, scaled to its operating current, with gds linear in VDS, and never
    turns negative. The curves hold what a linear model loses in a slew: a
    pair that hands its whole tail to one side, a mirror whose gm falls with
    its current, and an output device that carries several times its
    quiescent current.
    """

    def __init__(self, net, curves, switch=None):
        size = len(net.nodes)
        self.switch = switch

        def position(node):
            node = net.name(node)
            if node in net.index:
                return net.index[node]
            return size + 1 if node == network.DRIVEN else size
        self.size = size
        self.drain = np.array([position(device.drain) for device in net.devices], dtype=int)
        self.gate = np.array([position(device.gate) for device in net.devices], dtype=int)
        self.source = np.array([position(device.source) for device in net.devices], dtype=int)
        self.sign = np.array([1.0 if device.kind == "nmos" else -1.0 for device in net.devices])
        self.gm = np.array([device.values["gm"] for device in net.devices])
        self.gds = np.array([device.values["gds"] for device in net.devices])
        self.current = np.array([device.values["current"] for device in net.devices])
        rows = []
        for device in net.devices:
            if device.name not in curves:
                raise SettlingError(f"no current curve of {device.name}")
            rows.append(curves[device.name])
        self.grid = GRID
        self.currents = np.array([row[0] for row in rows])
        self.gradient = np.array([row[1] for row in rows])
        self.rest = np.array([row[2] for row in rows])
        self.lanes = np.arange(len(rows))
        self.surfaces = [(position, row[3], row[4]) for position, row in enumerate(rows) if len(row) > 3]

    def _extended(self, x, u):
        return np.concatenate([x, [0.0, u]])

    def correction(self, x, u, derivative=True):
        """Current leaving each node beyond the linear stamps, with its derivative when asked."""
        voltages = self._extended(x, u)
        vgs = self.sign * (voltages[self.gate] - voltages[self.source])
        vds = self.sign * (voltages[self.drain] - voltages[self.source])
        linear = self.gm * vgs + self.gds * vds

        # the curves share one grid, held flat past its ends
        place = np.clip((self.rest + vgs) / VGS_STEP_V, 0.0, len(self.grid) - 1.0)
        below = np.minimum(place.astype(int), len(self.grid) - 2)
        share = place - below
        drive = self.currents[self.lanes, below] * (1 - share) + self.currents[self.lanes, below + 1] * share
        slope = self.gradient[self.lanes, below] * (1 - share) + self.gradient[self.lanes, below + 1] * share
        total = drive + self.gds * vds
        output = np.full(len(total), self.gds)
        for position, surface, rest_vds in self.surfaces:
            total[position], slope[position], output[position] = surface.at(
                self.rest[position] + vgs[position], rest_vds + vds[position])
        on = total > 0
        total = np.where(on, total, 0.0)
        extra = self.sign * (total - self.current - linear)

        # d(extra)/d(vgs) and d(extra)/d(vds), each device
        by_vgs = np.where(on, slope, 0.0) - self.gm
        by_vds = np.where(on, output, 0.0) - self.gds
        length = self.size + 2
        out = np.bincount(self.drain, extra, length) - np.bincount(self.source, extra, length)
        if not derivative:
            if self.switch is not None:
                self.switch.add(voltages, out, None)
            return out[:self.size], None
        jacobian = np.zeros((length, length))
        for terminal, sign in ((self.drain, 1.0), (self.source, -1.0)):
            np.add.at(jacobian, (terminal, self.gate), sign * by_vgs)
            np.add.at(jacobian, (terminal, self.source), sign * (-by_vgs - by_vds))
            np.add.at(jacobian, (terminal, self.drain), sign * by_vds)
        if self.switch is not None:
            self.switch.add(voltages, out, jacobian)
        return out[:self.size], jacobian[:self.size, :self.size]


class Switch:
    """S1 with its Ron at the mean level of its two ends, beyond the linear stamp.

    A transmission gate conducts best near the bottom of the range, so the
    charge sharing of a falling step runs through a fraction of the Ron at
    the worst level.
    """

    def __init__(self, net, first, second, curve, rest_v, linear_s):
        self.first, self.second = net.index[first], net.index[second]
        levels, ohms = curve
        self.levels = levels
        self.conductance = 1 / ohms
        self.slope = np.gradient(self.conductance, levels)
        self.rest = rest_v
        self.linear = linear_s

    def add(self, voltages, out, jacobian):
        across = voltages[self.first] - voltages[self.second]
        level = self.rest + (voltages[self.first] + voltages[self.second]) / 2
        excess = np.interp(level, self.levels, self.conductance) - self.linear
        slope = np.interp(level, self.levels, self.slope)
        current = across * excess
        out[self.first] += current
        out[self.second] -= current
        if jacobian is None:
            return
        for row, sign in ((self.first, 1.0), (self.second, -1.0)):
            jacobian[row, self.first] += sign * (excess + across * slope / 2)
            jacobian[row, self.second] += sign * (-excess + across * slope / 2)


GRID = np.round(np.arange(0.0, VDD_V + VGS_STEP_V / 2, VGS_STEP_V), 6)


class Surface:
    """Drain current of a device over VGS and VDS, bilinear between table points.

    The output devices leave saturation in a slew, and at the bottom of the
    range the output NMOS rests in triode, so their current needs its VDS
    as well as its VGS.
    """

    VGS = np.round(np.arange(0.0, VDD_V + 1e-9, 0.025), 6)
    VDS = np.round(np.arange(0.0, VDD_V + 1e-9, 0.05), 6)

    def __init__(self, table, device, vsb, scale_to=None):
        currents = np.zeros((len(self.VGS), len(self.VDS)))
        for row, vgs in enumerate(self.VGS):
            for column, vds in enumerate(self.VDS[1:], 1):
                currents[row, column] = table.lookup(device.kind, device.w_um, device.l_um, vgs, vds, vsb,
                                                     device.fingers, quantities=("id",))["id"]
        self.currents = currents
        if scale_to is not None:
            vgs, vds, current = scale_to
            at_rest = self.at(vgs, vds)[0]
            if not at_rest > 0:
                raise SettlingError(f"{device.name}: the table gives no current at its operating point")
            self.currents = currents * current / at_rest

    def at(self, vgs, vds):
        """Current and its derivatives in VGS and VDS."""
        step_g, step_d = self.VGS[1], self.VDS[1]
        place_g = min(max(vgs / step_g, 0.0), len(self.VGS) - 1.0)
        place_d = min(max(vds / step_d, 0.0), len(self.VDS) - 1.0)
        row, column = min(int(place_g), len(self.VGS) - 2), min(int(place_d), len(self.VDS) - 2)
        share_g, share_d = place_g - row, place_d - column
        corners = self.currents[row:row + 2, column:column + 2]
        low = corners[0, 0] * (1 - share_d) + corners[0, 1] * share_d
        high = corners[1, 0] * (1 - share_d) + corners[1, 1] * share_d
        left = corners[0, 0] * (1 - share_g) + corners[1, 0] * share_g
        right = corners[0, 1] * (1 - share_g) + corners[1, 1] * share_g
        current = low * (1 - share_g) + high * share_g
        return current, (high - low) / step_g, (right - left) / step_d


def curves_of(design, op, table):
    """Current against VGS of every device of a block, from the table.

    The output devices get a surface over VGS and VDS beside their curve.
    """
    grid = GRID
    found = {}
    for device in design.devices.values():
        values = network.op_values(design.name, device.name, op)
        vds = min(max(values["vds"], 0.0125), VDD_V)
        vsb = min(max(values["vsb"], 0.0), VDD_V)
        currents = np.array([table.lookup(device.kind, device.w_um, device.l_um, vgs, vds, vsb, device.fingers,
                                          quantities=("id",))["id"] for vgs in grid])
        rest = min(max(values["vgs"], 0.0), VDD_V)
        at_rest = float(np.interp(rest, grid, currents))
        if not at_rest > 0:
            raise SettlingError(f"{design.name} {device.name}: the table gives no current at its operating point")
        currents = currents * values["current"] / at_rest
        found[device.name] = (currents, np.gradient(currents, grid), rest)
        if device.branch == "quiescent":
            surface = Surface(table, device, vsb, (rest, values["vds"], values["current"]))
            found[device.name] += (surface, values["vds"])
    return found


def prefixed(curves, prefix):
    return {f"{prefix}{name}": curve for name, curve in curves.items()}


# ------------------------------------------------------------------------------
# time domain
# ------------------------------------------------------------------------------
def transient(net, devices, x0, drive, t_start, t_stop, max_step=MAX_STEP_PS * 1e-12):
    """Large-signal run of the network with scipy's Radau, from state x0.

    drive(t) gives the input deviation and its rate.
    """
    inverse = net.inverse_c()

    def rate(time, state):
        value, slope = drive(time)
        extra, _ = devices.correction(state, value, derivative=False)
        return inverse @ (-net.g @ state + net.b0 * value + net.b1 * slope - extra)

    def jacobian(time, state):
        value, _ = drive(time)
        _, derivative = devices.correction(state, value)
        return inverse @ (-net.g - derivative)

    solution = scipy.integrate.solve_ivp(rate, (t_start, t_stop), x0, method="Radau", jac=jacobian,
                                         max_step=max_step, rtol=1e-6, atol=1e-9, dense_output=True)
    if not solution.success:
        raise SettlingError(f"the large-signal run stopped at {solution.t[-1] * 1e9:.3f} ns: {solution.message}")
    return solution


def steady(net, devices, value):
    """State of the network with the input held at a deviation, by Newton from the linear state."""
    state = np.linalg.solve(net.g, net.b0 * value)
    for _ in range(50):
        extra, derivative = devices.correction(state, value)
        residual = -net.g @ state + net.b0 * value - extra
        if np.max(np.abs(residual)) < RESIDUAL_A:
            return state

        # least squares, because a device cut off on the way leaves its node loose
        step = np.linalg.lstsq(-net.g - derivative, -residual, rcond=None)[0]
        state = state + np.clip(step, -0.1, 0.1)
    raise SettlingError(f"no steady state with the input {value * 1e3:+.0f} mV from its operating point")


def ramp(start, change, edge):
    """Input that moves by change over edge from start, as deviation and rate."""
    def drive(time):
        if time < start:
            return -change, 0.0
        if time < start + edge:
            return -change + change * (time - start) / edge, change / edge
        return 0.0, 0.0
    return drive


def quiet(time):
    return 0.0, 0.0


# ------------------------------------------------------------------------------
# readings of a response
# ------------------------------------------------------------------------------
def errors_at(times, error, at):
    """Error at each requested time, refused where the response ends before it."""
    found = {}
    for moment in at:
        if moment > times[-1] * (1 + 1e-9) or moment < times[0]:
            raise SettlingError(f"the response ends at {times[-1] * 1e9:.2f} ns, before {moment * 1e9:g} ns")
        found[moment] = float(np.interp(moment, times, error))
    return found


def envelope(times, error, start):
    """Largest error from a time to the end of the response."""
    if start > times[-1] or start < times[0]:
        raise SettlingError(f"the response ends at {times[-1] * 1e9:.2f} ns, before {start * 1e9:g} ns")
    inside = np.abs(error[times >= start])
    at_start = abs(float(np.interp(start, times, error)))
    return float(max(at_start, inside.max())) if inside.size else at_start


def crossing(times, covered, fraction):
    """First time at which the covered share of the step reaches a fraction."""
    above = np.nonzero(covered >= fraction)[0]
    if above.size == 0:
        raise SettlingError(f"the response never covers {fraction:.0%} of the step")
    first = above[0]
    if first == 0:
        return float(times[0])
    low, high = covered[first - 1], covered[first]
    return float(times[first - 1] + (fraction - low) / (high - low) * (times[first] - times[first - 1]))


def slew_time(times, error):
    """(t70 - t30) / 0.4 of the covered share of the step."""
    covered = 1 - error / error[0]
    return (crossing(times, covered, SLEW_TO) - crossing(times, covered, SLEW_FROM)) / (SLEW_TO - SLEW_FROM)


def settle_time(times, error, limit):
    """Last time at which the error lies outside the limit, or None where it never settles."""
    outside = np.nonzero(np.abs(error) > limit)[0]
    if outside.size == 0:
        return float(times[0])
    last = outside[-1]
    if last == len(times) - 1:
        return None
    low, high = abs(error[last]), abs(error[last + 1])
    share = (low - limit) / (low - high) if low != high else 0.0
    return float(times[last] + share * (times[last + 1] - times[last]))


def slower(limits):
    """Name and time of the slowest stage."""
    if not limits:
        raise SettlingError("no slew limit was computed")
    for name, value in limits.items():
        if not isinstance(value, (int, float)) or not math.isfinite(value) or value <= 0:
            raise SettlingError(f"slew limit of the {name} is {value!r}")
    name = max(limits, key=lambda key: limits[key])
    return name, limits[name]


# ------------------------------------------------------------------------------
# figures of one corner and direction
# ------------------------------------------------------------------------------
def closed_tau(net):
    """Time constant of the write bus from its -3 dB bandwidth."""
    frequencies = np.logspace(5, 11, 1201)
    row = net.index["W.OUT"]
    magnitude = np.abs([net.solve(frequency)[row] for frequency in frequencies])
    below = np.nonzero(magnitude < magnitude[0] / math.sqrt(2))[0]
    if below.size == 0:
        raise SettlingError("the write bus has no -3 dB point below 100 GHz")
    first = below[0]
    share = (magnitude[0] / math.sqrt(2) - magnitude[first - 1]) / (magnitude[first] - magnitude[first - 1])
    corner = 10 ** (math.log10(frequencies[first - 1])
                    + share * (math.log10(frequencies[first]) - math.log10(frequencies[first - 1])))
    return 1 / (2 * math.pi * corner)


def linear_errors(net, start, times):
    """Cell error of the linear closed loop from the same start, through scipy.signal."""
    system = net.state_space({"SIG": 1.0, "REF": -1.0})
    _, error, _ = scipy.signal.lsim(system, np.zeros(len(times)), times, X0=start)
    return np.asarray(error, dtype=float)


def output_limit(curves, device):
    """Current of an output device with its gate moved OVERDRIVE_V past its rest."""
    currents, _, rest = curves[device][:3]
    return float(np.interp(rest + OVERDRIVE_V, GRID, currents))


def run_step(write, write_op, write_curves, ret, ret_op, ret_curves, loads, level, change, blank):
    """Large-signal run of one cell after a step of the input by change to level.

    The operating points and curves are those at the new level, the cell
    holds the old one, and the write amplifier's input moves blank ahead of
    the track start. loads["s1_ohm"] is Ron(S1) at the new level. Returns
    the track network, its start state and the run from the track start.
    """
    curves = {**prefixed(write_curves, "W."), **prefixed(ret_curves, "R.")}

    # the write bus moves in the blank, before the cell is connected
    free = path_network(write, write_op, ret, ret_op, loads, cell=False)
    free_devices = Devices(free, curves)
    before = steady(free, free_devices, -change)
    blanking = transient(free, free_devices, before, ramp(-blank, change, EDGE_PS * 1e-12), -blank, 0.0)

    # the cell, holding the other end, joins both buses
    path = path_network(write, write_op, ret, ret_op, loads, cell=True)
    start = np.zeros(len(path.nodes))
    for node, position in free.index.items():
        start[path.index[node]] = blanking.y[position, -1]
    start[path.index["SIG"]] = -change
    switch = Switch(path, "W.OUT", "SIG", loads["s1_curve"], level, 1 / loads["s1_ohm"])
    track = transient(path, Devices(path, curves, switch), start, quiet, 0.0, STOP_NS * 1e-9)
    return path, start, track


def step(write, write_op, write_curves, ret, ret_op, ret_curves, loads, level, change, blank, limit):
    """Settling figures of one cell after a step of the input by change to level."""
    path, start, track = run_step(write, write_op, write_curves, ret, ret_op, ret_curves, loads, level,
                                  change, blank)
    times = track.t
    sig, ref, bus = (track.y[path.index[node]] for node in ("SIG", "REF", "R.OUT"))
    error = sig - ref
    at = errors_at(times, error, [moment * 1e-9 for moment in TIMES_NS])
    returned = errors_at(times, -ref, [moment * 1e-9 for moment in TIMES_NS])
    settled = settle_time(times, error, limit)
    grid = np.linspace(0.0, TIMES_NS[-1] * 1e-9, 2 * TIMES_NS[-1] * 50 + 1)
    linear = errors_at(grid, linear_errors(path, start, grid), [moment * 1e-9 for moment in TIMES_NS])
    return {
        "slew_ns": slew_time(times, error) * 1e9,
        "tau_ns": closed_tau(path) * 1e9,
        "error_mv": {f"{moment:g}": at[moment * 1e-9] * 1e3 for moment in TIMES_NS},
        "envelope_mv": {f"{moment:g}": envelope(times, error, moment * 1e-9) * 1e3 for moment in TIMES_NS},
        "linear_error_mv": {f"{moment:g}": linear[moment * 1e-9] * 1e3 for moment in TIMES_NS},
        "return_share_mv": {f"{moment:g}": returned[moment * 1e-9] * 1e3 for moment in TIMES_NS},
        "vret_end_mv": float(np.interp(TIMES_NS[-1] * 1e-9, times, bus)) * 1e3,
        "settle_ns": None if settled is None else settled * 1e9,
    }


def predict(spec, figures, designs, tables, corners):
    """Settling figures of the write path at each corner and direction."""
    write, ret = designs["write_amp"], designs["ret_buf"]
    low, high = spec.vin_range
    vdd = spec.vdd
    blank = spec["timing.blank_ns"] * 1e-9
    limit = spec.limit("write_settle") * 1e-3
    result = {}
    for corner in corners:
        table = tables[corner]
        loads = cell_loads(spec, figures, corner)
        ret_op = amp.point(ret, table, spec["levels.vret_v"], vdd)
        ret_curves = curves_of(ret, ret_op, table)
        load_f = loads["write_bus_f"] + loads["cs_f"] + loads["mim_scale"] * write.cc_f
        charge = loads["cs_f"] * (high - low)
        bus = amp.Load(loads["return_bus_f"], mim_scale=loads["mim_scale"])
        impedance = {f"{frequency:g}": amp.output_impedance(ret, ret_op, bus, frequency) for frequency in ZOUT_HZ}
        entry = {}
        for direction in DIRECTIONS:
            new, old = (high, low) if direction == "up" else (low, high)
            sign = 1.0 if new > old else -1.0
            write_op = amp.point(write, table, new, vdd)
            write_curves = curves_of(write, write_op, table)

            # slew limits of both stages, and the return bus's answer to the write charge
            output = output_limit(write_curves, "MOP" if sign > 0 else "MON")
            returned = output_limit(ret_curves, ret.topology.output_n if sign > 0 else ret.topology.output_p)
            limits = {"first stage": (high - low) * loads["mim_scale"] * write.cc_f
                                     / write_op["devices"]["MT"]["current"],
                      "output stage": (high - low) * load_f / output}
            name, _ = slower(limits)

            levels, ohms = loads["s1_curve"]
            at_level = dict(loads, s1_ohm=float(np.interp(new, levels, ohms)))
            figures_now = step(write, write_op, write_curves, ret, ret_op, ret_curves, at_level,
                               new, new - old, blank, limit)
            figures_now.update({
                "slew_limit_ns": {key: value * 1e9 for key, value in limits.items()},
                "slew_limited_by": name,
                "output_limit_ua": output * 1e6,
                "return_limit_ua": returned * 1e6,
                "return_charge_ns": charge / returned * 1e9,
                "return_zout_ohm": impedance,
            })
            entry[direction] = figures_now
        result[corner] = entry
    return result


def report(result):
    lines = ["write settling into one cell, error in mV at the times after the track start"]
    header = "  ".join(f"{moment:>7g} ns" for moment in TIMES_NS)
    lines.append(f"  corner dir   slew ns  tau ns  {header}  settle ns  limited by")
    for corner, entry in result.items():
        for direction, values in entry.items():
            errors = "  ".join(f"{values['error_mv'][f'{moment:g}']:+10.3f}" for moment in TIMES_NS)
            settled = "-" if values["settle_ns"] is None else f"{values['settle_ns']:.1f}"
            lines.append(f"  {corner:<6} {direction:<5} {values['slew_ns']:7.2f} {values['tau_ns']:7.3f}  {errors}  "
                         f"{settled:>9}  {values['slew_limited_by']}")
    return "\n".join(lines)
