# Power unit sizing
import argparse
import math
import os
import sys
import tomllib
from dataclasses import dataclass
from pathlib import Path

from embgrid import tech
from embgrid.tech import KIT

SPEC_PATH = Path(__file__).resolve().parents[1] / "signoff" / "pa_array.limits.toml"

UNITS = 64
CARRIER_HZ = 2.4e9
LOAD_OHM = 50.0
INDUCTOR_Q = 10.0
GRID_UM = 0.01

GATE_LENGTH_UM = 0.13

# cap_cmim in capacitors_mod.lib, typical corner
CMIM_AREA_F_PER_UM2 = 1.5e-15
CMIM_PERIMETER_F_PER_UM = 40e-18

# Largest MIM area of one device (MIM.g in the kit's DRC deck) and the
# PCell's smallest side
MIM_MAX_AREA_UM2 = 5625.0
MIM_MIN_SIDE_UM = 1.14

# Metal5 bottom plate to substrate, from the kit's Magic extraction table
# (7.136 aF/um2 area, 27.527 aF/um fringe)
M5_SUBSTRATE_F_PER_UM2 = 7.136e-18
M5_FRINGE_F_PER_UM = 27.527e-18

# Output power margin over the specification minimum. It covers the network
# loss (about 1.9 dB with Q = 10 inductors), the switch drop (1.2 dB at tt)
# and what a linear budget leaves out: finite edges, slow_hot devices and
# the extracted wiring.
POUT_MARGIN_DB = 5.0

# Loaded Q of the array capacitance against Ropt. A higher Q lengthens L1,
# whose loss is a tenth of its reactance, and raises the back-off CV^2 loss.
# A lower Q passes more third harmonic into the network.
LOADED_Q = 1.5

# Output bond wire, taken as the series L3 of the network
L3_HENRY = 1.0e-9

# Shares of the amam_dev limit: the VPARK feed, the parked path, and the rest
# (capacitor mismatch, Ron asymmetry and the devices)
VPARK_DEV_SHARE = 0.4
PARK_DEV_SHARE = 0.3
PARK_SIZING_CORNER = "slow_hot"
VPARK_FEED_HENRY = 1.0e-9
# The decap is sized for this fraction of the feed's share in the open-circuit, lossless
# model, because the 64-unit staircase of the merged unit measured 0.446 LSB at tt and
# 0.460 LSB at slow_hot with the 86 pF that the model gave 0.398 LSB (the staircase
# results of the merged netlist at 24 periods a code, as committed in d816b74, before the
# duty mend): the loaded array reads 12 to 16 % more.
VPARK_MODEL_FRACTION = 0.8
AMAM_CODES = range(8, 64)

# Unit stack on-resistance in ohm from ngspice-45 with the kit PSP models,
# 50 mV drop, all gates at their on levels (VMID for the stack, 0.45 V on MP2
# and VDRV on CP in the parked path). Made by
#   python -m embgrid.sizing deck ron --corner NAME > build/sizing/ron_NAME.sp
#   ngspice -b build/sizing/ron_NAME.sp
# At 200 mV the tt figures are 93.7, 114.7 and 83.6 ohm (the parked path
# falls because its drop raises the MP2 source).
STACK_RON_OHM = {
    "tt": {"nmos": 81.50, "pmos": 103.62, "park": 93.20},
    "slow_hot": {"nmos": 103.86, "pmos": 137.15, "park": 131.89},
    "fast_cold": {"nmos": 72.67, "pmos": 76.80, "park": 72.02},
}

# Charge per cycle of one switching unit with `out` unloaded, 2.4 GHz, 30 ps
# edges. The VDDPA charge holds the out, midp, midn and clamp junction
# charges. A gate charge is half the integral of the absolute gate current
# over the last of 12 periods. Made by
#   python -m embgrid.sizing deck switching --corner NAME > build/sizing/switching_NAME.sp
#   ngspice -b build/sizing/switching_NAME.sp
UNIT_CHARGE_C = {
    "tt": {"vddpa": 178.52e-15, "mp1_gate": 72.81e-15, "mn1_gate": 32.54e-15},
    "slow_hot": {"vddpa": 162.00e-15, "mp1_gate": 64.61e-15, "mn1_gate": 28.95e-15},
    "fast_cold": {"vddpa": 184.79e-15, "mp1_gate": 77.11e-15, "mn1_gate": 34.44e-15},
}

# cap_cmim scale of the kit's capacitor corners
CAP_CORNER_SCALE = {"typ": 1.0, "wcs": 1.1, "bcs": 0.9}

# An inverter chain tapered at fan-out 4 adds about a third of its load in
# gate charge and about as much again in its own drains.
DRIVER_CHAIN_FACTOR = 1.0 + 1.0 / 3.0 + 1.0 / 3.0


class SpecError(ValueError):
    pass


@dataclass(frozen=True)
class Device:
    model: str
    w_um: float
    l_um: float
    ng: int

    def __post_init__(self):
        tech.check_finger(self.w_um, self.ng)
        if self.l_um < GATE_LENGTH_UM - 1e-9:
            raise ValueError(f"{self.model}: l = {self.l_um} um is below {GATE_LENGTH_UM} um")

    @property
    def finger_um(self):
        return self.w_um / self.ng


@dataclass(frozen=True)
class Corner:
    name: str
    process: str
    vdd: float
    temp: float
    vmid: float
    vpark: float
    vddd: float
    cap: str = "typ"


def on_grid(value_um, grid_um=GRID_UM):
    steps = value_um / grid_um
    return abs(steps - round(steps)) < 1e-6


def stack():
    """Devices of the stacked class-D switch and its clamps."""
    # Fingers stay at or below 5 um so that every device fits one row of the unit.
    # CP makes the parked path match the switching path (Devices on the Sizing page).
    return {
        "MP1": Device("sg13_lv_pmos", 40.0, GATE_LENGTH_UM, 8),
        "MP2": Device("sg13_lv_pmos", 40.0, GATE_LENGTH_UM, 8),
        "MN2": Device("sg13_lv_nmos", 16.0, GATE_LENGTH_UM, 4),
        "MN1": Device("sg13_lv_nmos", 16.0, GATE_LENGTH_UM, 4),
        "CP": Device("sg13_lv_nmos", 36.0, GATE_LENGTH_UM, 8),
        "CN": Device("sg13_lv_pmos", 16.0, GATE_LENGTH_UM, 4),
    }


def nmos(w_um, ng=1, l_um=GATE_LENGTH_UM):
    return Device("sg13_lv_nmos", w_um, l_um, ng)


def pmos(w_um, ng=1, l_um=GATE_LENGTH_UM):
    return Device("sg13_lv_pmos", w_um, l_um, ng)


# Units that share one row's carrier buffers, and units that share the
# parked-level reference
ROW_UNITS = 8
REFERENCE_UNITS = UNITS


def drivers():
    """Devices of the unit's drivers, its state shifter and its code-driver slice.

    Each entry is (NMOS, PMOS) of one inverter, NAND, NOR or cascode pair.
    Where the two devices of a switch pair differ, the entry holds a tuple
    (at a, at b). The final gates set the duty of out (each switch turns off
    faster than the other turns on), and the holds of en_h, park, gate_off and
    the NAND's en_h PMOS are sized against what the row's fast carrier couples
    into a parked unit (Power unit page, Drivers; the sizes tried are in
    benches/study/duty_results.txt).
    """
    return {
        "slice_in": (nmos(2.0), pmos(4.0)),
        "slice_out": (nmos(4.0), pmos(8.0, 2)),
        "park": (nmos(4.0), pmos(16.0, 4)),
        "sl": (nmos(16.0, 4), pmos(16.0, 4)),
        "gate_off": (nmos(16.0, 4), pmos(16.0, 4)),
        "enable": (nmos(8.0, 2), pmos(8.0, 2)),
        "latch": (nmos(1.0), pmos(2.0)),
        "cascode": (nmos(16.0, 4), pmos(32.0, 8)),
        "sh": (nmos(16.0, 4), pmos(32.0, 8)),
        "en_h": (nmos(24.0, 6), pmos(128.0, 32)),
        "gp": ((nmos(6.0, 2), nmos(64.0, 16)), (pmos(16.0, 4), pmos(64.0, 16))),
        "gp_hold": pmos(8.0, 2),
        "gn": ((nmos(12.0, 3), nmos(32.0, 8)), pmos(32.0, 8)),
    }


def row_drivers():
    """Devices of one row's carrier buffers, as (NMOS, PMOS) of each inverter.

    Both carriers are three equal stages from lo_b, each about three times the
    next one's load and tapered to the gates of the row's eight units, so that
    their edges take 20 to 57 ps (Power unit page, Drivers), lo_l and lo_h stay in step,
    and the latch drives one small inverter.
    """
    return {
        "carrier_in": (nmos(8.0, 2), pmos(16.0, 4)),
        "low_first": (nmos(6.0, 2), pmos(8.0, 2)),
        "low_second": (nmos(16.0, 4), pmos(26.0, 13)),
        "carrier_low": (nmos(48.0, 12), pmos(96.0, 24)),
        "carrier_latch": (nmos(1.0), pmos(2.0)),
        "high_first": (nmos(6.0, 2), pmos(8.0, 2)),
        "high_second": (nmos(16.0, 4), pmos(26.0, 13)),
        "carrier_high": (nmos(48.0, 12), pmos(96.0, 24)),
    }


# Side in um of the cap_cmim devices that couple the row's carrier into its high-side latch
CARRIER_COUPLING_UM = 14.0

# Decoupling of sl and sh to VMID, in um of cap_cmim side. MP2's and CP's
# gates couple to their switching drains, and a static gate net with ripple
# puts its driver's pairs above 1.2 V rms.
SL_DECAP_UM = 10.0
SH_DECAP_UM = 10.0


def reference():
    """Devices of the parked-level reference, each a switch pair.

    The diode PMOS pair from VPARK and its sink NMOS pair set the level at node
    ref_set. A PMOS pair from VMID feeds the NMOS diode pair that lifts ref_set
    to ref_bias, and a second feeds the follower pair from ref_bias into VREF,
    whose drain drives the shunt pair from VREF to VSSPA: a flipped follower,
    which sinks the charge that every sl and park edge brings to VREF.
    """
    return {
        "diode": pmos(4.0),
        "sink": nmos(1.1),
        "feed": pmos(8.0),
        "follower": nmos(4.0, 1, 0.26),
        "shunt": nmos(4.0, 1, 0.26),
    }


# Sequence delay that the unit is designed for, from an EN change to sl and sh
# at half swing (Power unit page, EN window). The unit bench misses a window run
# whose measured disable takes longer.
SEQUENCE_DELAY_S = 200e-12

# Longest time from the carrier's last turn-off of MP1 or MN1 to the parked path, while
# a gated out follows the top plate (review of the unit, finding U7)
PARK_HOLD_S = 150e-12

# Decoupling of the parked-level reference: cap_cmim devices and their side in um
REFERENCE_DECAP = (4, 30.0)


# Specification

def load_spec(path=SPEC_PATH):
    path = Path(path)
    try:
        text = path.read_text()
    except OSError as error:
        raise SpecError(f"cannot read specification {path}: {error}") from error
    try:
        spec = tomllib.loads(text)
    except tomllib.TOMLDecodeError as error:
        raise SpecError(f"specification {path} is not valid TOML: {error}") from error
    if spec.get("kit") != KIT:
        raise SpecError(f"specification {path} is for kit {spec.get('kit')!r}, not {KIT!r}")
    if not isinstance(spec.get("corner"), list) or not spec["corner"]:
        raise SpecError(f"specification {path} has no [[corner]] table")
    if not isinstance(spec.get("spec"), list) or not spec["spec"]:
        raise SpecError(f"specification {path} has no [[spec]] table")
    return spec


def corners(path=SPEC_PATH):
    result = []
    for entry in load_spec(path)["corner"]:
        if not isinstance(entry, dict):
            raise SpecError(f"specification {path}: a corner is not a table")
        try:
            params = entry["params"]
            result.append(Corner(
                name=str(entry["name"]), process=str(entry["process"]),
                vdd=float(entry["vdd"]), temp=float(entry["temp"]),
                vmid=float(params["vmid"]), vpark=float(params["vpark"]),
                vddd=float(params["vddd"]), cap=str(entry.get("cap", "typ"))))
        except (KeyError, TypeError, ValueError) as error:
            raise SpecError(f"specification {path}: corner {entry.get('name', '?')!r} "
                            f"lacks or garbles {error}") from error
        if result[-1].cap not in CAP_CORNER_SCALE:
            raise SpecError(f"specification {path}: corner {result[-1].name!r} has unknown "
                            f"cap corner {result[-1].cap!r}")
    return result


def corner(name, path=SPEC_PATH):
    for entry in corners(path):
        if entry.name == name:
            return entry
    raise SpecError(f"specification {path} has no corner {name!r}")


def spec_limit(name, bound, path=SPEC_PATH):
    """Limit `bound` ("min" or "max") of the [[spec]] entry `name`."""
    for entry in load_spec(path)["spec"]:
        if not isinstance(entry, dict):
            raise SpecError(f"specification {path}: a spec entry is not a table")
        if entry.get("name") == name:
            value = entry.get(bound)
            if isinstance(value, bool) or not isinstance(value, (int, float)):
                raise SpecError(f"specification {path}: spec {name!r} has no numeric {bound}")
            return float(value)
    raise SpecError(f"specification {path} has no spec {name!r}")


def lowest_supply(path=SPEC_PATH):
    return min(corners(path), key=lambda entry: entry.vdd)


# Class-D output and load

def check_code(code, units=UNITS, least=0):
    """Refuses a code that is not a whole number of units from least to units."""
    if isinstance(code, bool) or not isinstance(code, (int, float)) or math.isnan(code):
        raise ValueError(f"code {code!r} is not a number")
    if int(code) != code or not least <= code <= units:
        raise ValueError(f"code {code} is outside {least} to {units}")
    return int(code)


def dbm_to_watt(dbm):
    return 1e-3 * 10.0 ** (dbm / 10.0)


def watt_to_dbm(watt):
    return 10.0 * math.log10(watt / 1e-3)


def fundamental_amplitude(vdd, code=UNITS, units=UNITS):
    """Peak fundamental of the array's open-circuit output, (2/pi)(n/N)VDD."""
    check_code(code, units)
    return 2.0 / math.pi * code / units * vdd


def ropt_for_power(pout_watt, vdd):
    """Load that takes pout_watt from a class-D output at full code."""
    if pout_watt <= 0 or vdd <= 0:
        raise ValueError("output power and supply must be positive")
    return fundamental_amplitude(vdd) ** 2 / (2.0 * pout_watt)


def design_ropt(path=SPEC_PATH):
    """Ropt for the pout minimum plus margin at the lowest supply, rounded down to 1 ohm."""
    supply = lowest_supply(path).vdd
    target = dbm_to_watt(spec_limit("pout", "min", path) + POUT_MARGIN_DB)
    # Rounding down only adds power
    return float(math.floor(ropt_for_power(target, supply)))


def reactance(capacitance, frequency=CARRIER_HZ):
    """Magnitude of a capacitor's reactance in ohm."""
    return 1.0 / (2.0 * math.pi * frequency * capacitance)


def array_capacitance(ropt, frequency=CARRIER_HZ, loaded_q=LOADED_Q):
    return 1.0 / (2.0 * math.pi * frequency * loaded_q * ropt)


def cmim_capacitance(w_um, l_um, area=CMIM_AREA_F_PER_UM2, perimeter=CMIM_PERIMETER_F_PER_UM):
    return area * w_um * l_um + perimeter * 2.0 * (w_um + l_um)


def _exact_side(capacitance):
    a = CMIM_AREA_F_PER_UM2
    b = 4.0 * CMIM_PERIMETER_F_PER_UM
    return (-b + math.sqrt(b * b + 4.0 * a * capacitance)) / (2.0 * a)


def square_side_for(capacitance, grid_um=GRID_UM):
    """Side of the square cap_cmim closest to `capacitance`, on the grid.

    On a tie the larger side is taken, so that the capacitor does not fall
    below its target.
    """
    below = math.floor(_exact_side(capacitance) / grid_um) * grid_um
    above = below + grid_um
    short = capacitance - cmim_capacitance(below, below)
    over = cmim_capacitance(above, above) - capacitance
    tie = 1e-9 * (short + over)
    return round(below if short < over - tie else above, 6)


def check_mim(w_um, l_um):
    """Refuses a cap_cmim that the kit's DRC deck or PCell would not take."""
    if not (math.isfinite(w_um) and math.isfinite(l_um)):
        raise ValueError(f"cap_cmim of {w_um} um x {l_um} um is not a size")
    if min(w_um, l_um) < MIM_MIN_SIDE_UM:
        raise ValueError(f"cap_cmim side {min(w_um, l_um):g} um is below {MIM_MIN_SIDE_UM} um")
    if w_um * l_um > MIM_MAX_AREA_UM2 + 1e-9:
        raise ValueError(f"cap_cmim of {w_um:g} um x {l_um:g} um exceeds {MIM_MAX_AREA_UM2:g} um2 (MIM.g)")
    return w_um * l_um


def unit_capacitor(path=SPEC_PATH):
    """Side lengths of the square cap_cmim unit, in um."""
    total = array_capacitance(design_ropt(path))
    side = square_side_for(total / UNITS)
    return side, side


def unit_capacitance(path=SPEC_PATH):
    return cmim_capacitance(*unit_capacitor(path))


def bottom_plate_capacitance(w_um, l_um):
    return M5_SUBSTRATE_F_PER_UM2 * w_um * l_um + M5_FRINGE_F_PER_UM * 2.0 * (w_um + l_um)


# Matching network

@dataclass(frozen=True)
class MatchingNetwork:
    c_array: float
    l1: float
    c2: float
    l3: float
    frequency: float = CARRIER_HZ
    q: float = INDUCTOR_Q
    load: float = LOAD_OHM

    def _resistance(self, inductance):
        # Fixed at the carrier, as a series loss of omega*L/Q
        return 2.0 * math.pi * self.frequency * inductance / self.q

    def _load_branch(self, frequency):
        omega = 2.0 * math.pi * frequency
        return self.load + self._resistance(self.l3) + 1j * omega * self.l3

    def _shunt_node(self, frequency):
        omega = 2.0 * math.pi * frequency
        return 1.0 / (1.0 / self._load_branch(frequency) + 1j * omega * self.c2)

    def network_impedance(self, frequency=None):
        """Impedance into L1, without the array capacitance."""
        frequency = frequency or self.frequency
        omega = 2.0 * math.pi * frequency
        return self._resistance(self.l1) + 1j * omega * self.l1 + self._shunt_node(frequency)

    def input_impedance(self, frequency=None):
        """Impedance that the joined bottom plates see through the array capacitance."""
        frequency = frequency or self.frequency
        omega = 2.0 * math.pi * frequency
        return 1.0 / (1j * omega * self.c_array) + self.network_impedance(frequency)

    def efficiency(self, frequency=None):
        """Power into the load over power into L1."""
        frequency = frequency or self.frequency
        current_in = 1.0
        node = current_in * self._shunt_node(frequency)
        current_out = node / self._load_branch(frequency)
        delivered = abs(current_out) ** 2 * self.load
        taken = abs(current_in) ** 2 * self.network_impedance(frequency).real
        return delivered / taken


def matching_network(ropt, c_array, l3=L3_HENRY, frequency=CARRIER_HZ, q=INDUCTOR_Q,
                     load=LOAD_OHM):
    """Series L1, shunt C2 and series L3 into `load` that present Ropt through c_array."""
    omega = 2.0 * math.pi * frequency
    x_array = 1.0 / (omega * c_array)
    x3 = omega * l3
    branch = 1.0 / complex(load + x3 / q, x3)
    conductance, load_susceptance = branch.real, -branch.imag

    # Solve for the node susceptance B = B2 - B_load. With the node at
    # (G - jB)/(G^2 + B^2) and X1 = X_array - Im(node), Re(Zin) = Ropt turns
    # into k (G^2 + B^2) - B - q G = 0 with k = q Ropt - X_array.
    k = q * ropt - x_array
    if k <= 0:
        raise ValueError(f"Ropt {ropt} ohm is below X_array/Q; L1 loss alone exceeds it")
    discriminant = 1.0 - 4.0 * k * (k * conductance ** 2 - q * conductance)
    if discriminant < 0:
        raise ValueError("no real matching solution for these values")
    node_b = (1.0 + math.sqrt(discriminant)) / (2.0 * k)
    b2 = node_b + load_susceptance
    if b2 <= 0:
        raise ValueError("the match needs an inductive shunt element")
    node = 1.0 / complex(conductance, node_b)
    x1 = x_array - node.imag
    if x1 <= 0:
        raise ValueError("the match needs a capacitive series element")
    return MatchingNetwork(c_array=c_array, l1=x1 / omega, c2=b2 / omega, l3=l3,
                           frequency=frequency, q=q, load=load)


def design_network(path=SPEC_PATH):
    ropt = design_ropt(path)
    return matching_network(ropt, UNITS * unit_capacitance(path))


# Array phasors

def array_on_resistance(unit_ron, code=UNITS, units=UNITS):
    """On-resistance of `code` units in parallel."""
    return unit_ron / check_code(code, units, least=1)


def unit_ron(corner_name="tt"):
    """Switch resistance of one unit averaged over the two half periods."""
    figures = STACK_RON_OHM[corner_name]
    if not figures["nmos"] or not figures["pmos"]:
        raise ValueError(f"no simulated Ron for corner {corner_name!r}")
    return 0.5 * (figures["nmos"] + figures["pmos"])


@dataclass(frozen=True)
class ArrayState:
    source: complex
    rf: complex
    unit_current: complex
    parked_current: complex
    bottom_plate_mean: complex


def array_phasors(code, vdd, unit_cap, switch_ohm=0.0, park_ohm=0.0, feed=0j,
                  load=None, frequency=CARRIER_HZ, units=UNITS):
    """Fundamental phasors of the array at `code`.

    `feed` is the impedance of the VPARK node to AC ground, `load` the
    impedance of the RF node to ground (None for an open circuit).
    """
    check_code(code, units)
    omega = 2.0 * math.pi * frequency
    z_cap = 1.0 / (1j * omega * unit_cap)
    source = complex(fundamental_amplitude(vdd))
    unit_branch = switch_ohm + z_cap
    parked = units - code

    y_switch = code / unit_branch
    parked_group = (park_ohm + z_cap) / parked + feed if parked else None
    y_park = 1.0 / parked_group if parked else 0j
    y_load = 0j if load is None else 1.0 / load
    total = y_switch + y_park + y_load
    if total == 0:
        raise ValueError("the RF node is floating at code 0 with no load")
    rf = source * y_switch / total

    unit_current = (source - rf) / unit_branch if code else 0j
    group_current = rf / parked_group if parked else 0j
    parked_current = group_current / parked if parked else 0j
    plate_switch = source - unit_current * switch_ohm
    plate_park = group_current * feed + parked_current * park_ohm
    mean = (code * plate_switch + parked * plate_park) / units
    return ArrayState(source, rf, unit_current, parked_current, mean)


def loaded_state(code, corner_name="tt", path=SPEC_PATH):
    """Array phasors at `code` with the corner's supply, capacitor and resistances, loaded by the network."""
    entry = corner(corner_name, path)
    return array_phasors(code, entry.vdd, CAP_CORNER_SCALE[entry.cap] * unit_capacitance(path),
                         switch_ohm=unit_ron(corner_name),
                         park_ohm=STACK_RON_OHM[corner_name]["park"],
                         load=design_network(path).network_impedance())


def formula_ratio(code, corner_name="tt", path=SPEC_PATH):
    """Predicted mean bottom-plate fundamental over (2/pi)(n/N)VDD, loaded by the network."""
    check_code(code, least=1)
    state = loaded_state(code, corner_name, path)
    return abs(state.bottom_plate_mean) / fundamental_amplitude(corner(corner_name, path).vdd, code)


# Loss budget

@dataclass(frozen=True)
class Budget:
    code: int
    pout_watt: float
    network_watt: float
    conduction_watt: float
    parked_conduction_watt: float
    charge_sharing_watt: float
    stack_switching_watt: float
    bottom_plate_watt: float
    driver_watt: float
    drain_watt: float

    @property
    def pout_dbm(self):
        return watt_to_dbm(self.pout_watt)

    @property
    def drain_efficiency(self):
        return self.pout_watt / self.drain_watt

    @property
    def total_efficiency(self):
        return self.pout_watt / (self.drain_watt + self.driver_watt)


def loss_budget(code, vdd, unit_cap, network, switch_ohm, park_ohm=0.0,
                stack_charge=0.0, bottom_plate_cap=0.0, gate_energy=0.0,
                frequency=CARRIER_HZ, units=UNITS):
    """Output power and the power drawn at `code` with the fundamental in the network."""
    state = array_phasors(code, vdd, unit_cap, switch_ohm=switch_ohm, park_ohm=park_ohm,
                          load=network.network_impedance(), frequency=frequency, units=units)
    parked = units - code

    # split the fundamental power
    into_network = 0.5 * abs(state.rf) ** 2 * (1.0 / network.network_impedance()).real
    pout = into_network * network.efficiency()
    conduction = 0.5 * code * abs(state.unit_current) ** 2 * switch_ohm
    parked_conduction = 0.5 * parked * abs(state.parked_current) ** 2 * park_ohm

    # add the edge losses
    charge_sharing = code * parked / units ** 2 * (units * unit_cap) * vdd ** 2 * frequency
    stack_switching = code * stack_charge * vdd * frequency
    bottom_plate = code * bottom_plate_cap * vdd ** 2 * frequency
    driver = code * gate_energy * frequency

    # The charge-sharing term already holds the loss of the parked branch,
    # so its conduction is reported but not added.
    drain = into_network + conduction + charge_sharing + stack_switching + bottom_plate
    return Budget(code, pout, into_network, conduction, parked_conduction, charge_sharing,
                  stack_switching, bottom_plate, driver, drain)


def design_budget(code=UNITS, corner_name="tt", path=SPEC_PATH):
    entry = corner(corner_name, path)
    charges = UNIT_CHARGE_C[corner_name]
    swing = entry.vdd - entry.vmid
    gate_energy = DRIVER_CHAIN_FACTOR * (charges["mp1_gate"] * swing
                                         + charges["mn1_gate"] * entry.vmid)
    side = unit_capacitor(path)[0]
    # The network stays tuned to the typical capacitor
    unit_cap = CAP_CORNER_SCALE[entry.cap] * unit_capacitance(path)
    return loss_budget(code, entry.vdd, unit_cap, design_network(path),
                       switch_ohm=unit_ron(corner_name),
                       park_ohm=STACK_RON_OHM[corner_name]["park"],
                       stack_charge=charges["vddpa"],
                       bottom_plate_cap=bottom_plate_capacitance(side, side),
                       gate_energy=gate_energy)


# VPARK decoupling

def feed_impedance(decap, inductance=VPARK_FEED_HENRY, resistance=0.0, frequency=CARRIER_HZ):
    """VPARK node to AC ground: the feed in parallel with the on-chip decap."""
    omega = 2.0 * math.pi * frequency
    wire = complex(resistance, omega * inductance)
    if decap <= 0:
        return wire
    return 1.0 / (1.0 / wire + 1j * omega * decap)


def open_circuit_codes(feed, unit_cap, frequency=CARRIER_HZ, units=UNITS, codes=AMAM_CODES):
    """Open-circuit RF fundamental per code, in LSB of full scale."""
    result = {}
    for code in codes:
        state = array_phasors(code, 1.0, unit_cap, feed=feed, frequency=frequency, units=units)
        result[code] = units * abs(state.rf) / abs(state.source)
    return result


def fitted_deviation(levels):
    """Largest deviation from the gain line through the origin, in fitted LSB."""
    if len(levels) < 2:
        raise ValueError("need at least two codes")
    gain = sum(code * value for code, value in levels.items()) / sum(c * c for c in levels)
    if gain <= 0:
        raise ValueError("the fitted gain is not positive")
    return max(abs(value - gain * code) for code, value in levels.items()) / gain


def code_error_lsb(levels):
    """Largest distance from the ideal code, no gain fit, in LSB."""
    return max(abs(value - code) for code, value in levels.items())


def vpark_deviation(decap, unit_cap, inductance=VPARK_FEED_HENRY, resistance=0.0,
                    frequency=CARRIER_HZ):
    feed = feed_impedance(decap, inductance, resistance, frequency)
    return fitted_deviation(open_circuit_codes(feed, unit_cap, frequency))


@dataclass(frozen=True)
class MimBank:
    capacitance: float
    devices: int
    side_um: float

    def __post_init__(self):
        check_mim(self.side_um, self.side_um)
        if self.devices < 1:
            raise ValueError("a MIM bank needs at least one device")

    @property
    def drawn(self):
        return self.devices * cmim_capacitance(self.side_um, self.side_um)

    @property
    def area_um2(self):
        return self.devices * self.side_um ** 2


def mim_bank(capacitance, grid_um=GRID_UM):
    """Fewest equal square cap_cmim devices, each within MIM.g, that hold `capacitance`."""
    if not capacitance > 0 or math.isinf(capacitance):
        raise ValueError(f"capacitance {capacitance} must be positive and finite")
    largest = math.floor(math.sqrt(MIM_MAX_AREA_UM2) / grid_um + 1e-9) * grid_um
    count = math.ceil(capacitance / cmim_capacitance(largest, largest) - 1e-9)
    side = math.ceil(_exact_side(capacitance / count) / grid_um - 1e-6) * grid_um
    return MimBank(capacitance, count, round(side, 6))


def vpark_decap(unit_cap, limit_lsb, inductance=VPARK_FEED_HENRY, resistance=0.0,
                frequency=CARRIER_HZ, step=1e-12):
    """Smallest decap, rounded up to `step`, that keeps the fitted AM-AM deviation within limit_lsb.

    It is returned as the bank of cap_cmim devices that draws it.
    """
    def misses(decap):
        return vpark_deviation(decap, unit_cap, inductance, resistance, frequency) > limit_lsb

    return _smallest_decap(misses, inductance, frequency, step, 10e-9, f"meets {limit_lsb} LSB")


def _smallest_decap(misses, inductance, frequency, step, high, goal):
    """Bisects from just above the parallel resonance of the feed and the decap, where the impedance
    at the carrier and its harmonics falls as the decap grows, up to high; returns the bank."""
    omega = 2.0 * math.pi * frequency
    low = 1.01 / (omega ** 2 * inductance)
    if misses(high):
        raise ValueError(f"no decap up to {high * 1e9:g} nF {goal}")
    while high - low > step / 100.0:
        middle = 0.5 * (low + high)
        if misses(middle):
            low = middle
        else:
            high = middle
    return mim_bank(math.ceil(high / step - 1e-6) * step)


def design_vpark_decap(path=SPEC_PATH):
    limit = VPARK_MODEL_FRACTION * VPARK_DEV_SHARE * spec_limit("amam_dev", "max", path)
    return vpark_decap(unit_capacitance(path), limit)


# VMID and VDRV decoupling

# Peak current harmonics in A, 1 to 7 times the carrier, that 64 merged units draw from VMID
# and VDRV at code 64: the largest of tt, slow_hot and fast_cold at each harmonic, which is
# fast_cold at every one (benches/study/rail_currents_merged.txt, python -m embgrid.study rails
# on the static runs after the duty mend). VMID's fundamental is the cascode gates' share of
# every out edge, and VDRV's second harmonic the high-side drivers at both carrier edges.
RAIL_HARMONICS_A = {
    "VMID": (89.89e-3, 18.99e-3, 78.47e-3, 17.10e-3, 40.39e-3, 9.84e-3, 13.92e-3),
    "VDRV": (4.83e-3, 50.75e-3, 8.00e-3, 23.39e-3, 5.68e-3, 8.25e-3, 2.23e-3),
}
# Each decap sits across its own domain: VMID's to VSSPA, VDRV's to VMID
RAIL_RETURNS = {"VMID": "VSSPA", "VDRV": "VMID"}
RAIL_RIPPLE_LIMIT_V = 10e-3
RAIL_FEED_HENRY = 1.0e-9


def rail_ripple(harmonics, decap, inductance=RAIL_FEED_HENRY, resistance=0.0, frequency=CARRIER_HZ):
    """Rms ripple in V of a rail fed through inductance and resistance, with decap to its return.

    harmonics holds the peak current of harmonics 1, 2, ... of the carrier; each flows into the
    feed in parallel with the decap. The decap is ideal: its own inductance and resistance are
    not in the model.
    """
    if not decap > 0:
        raise ValueError(f"decap {decap} must be positive")
    total = 0.0
    for order, current in enumerate(harmonics, start=1):
        impedance = feed_impedance(decap, inductance, resistance, order * frequency)
        total += (abs(current) * abs(impedance)) ** 2 / 2.0
    return math.sqrt(total)


def rail_decap(harmonics, limit=RAIL_RIPPLE_LIMIT_V, inductance=RAIL_FEED_HENRY, resistance=0.0,
               frequency=CARRIER_HZ, step=1e-12):
    """Smallest decap, rounded up to step, that holds the rail's ripple within limit, as a bank of cap_cmim."""
    def misses(decap):
        return rail_ripple(harmonics, decap, inductance, resistance, frequency) > limit

    return _smallest_decap(misses, inductance, frequency, step, 100e-9, f"holds {limit * 1e3:g} mV")


def design_rail_decaps():
    """The VMID and VDRV decoupling banks for the rails' current harmonics behind a 1 nH feed."""
    return {rail: rail_decap(harmonics) for rail, harmonics in RAIL_HARMONICS_A.items()}


def loaded_deviation(corner_name="tt", decap=None, park_ohm=None, path=SPEC_PATH):
    """Fitted AM-AM deviation at RF with the network, the corner's resistances and the VPARK feed.

    decap None means an ideal VPARK, park_ohm None the simulated parked path.
    """
    entry = corner(corner_name, path)
    if park_ohm is None:
        park_ohm = STACK_RON_OHM[corner_name]["park"]
    unit_cap = CAP_CORNER_SCALE[entry.cap] * unit_capacitance(path)
    load = design_network(path).network_impedance()
    # The decap is a MIM too and follows the capacitor corner
    feed = 0j if decap is None else feed_impedance(CAP_CORNER_SCALE[entry.cap] * decap)
    levels = {}
    for code in AMAM_CODES:
        state = array_phasors(code, entry.vdd, unit_cap, switch_ohm=unit_ron(corner_name),
                              park_ohm=park_ohm, feed=feed, load=load)
        levels[code] = abs(state.rf)
    return fitted_deviation(levels)


def park_ratio_window(share=PARK_DEV_SHARE, corner_name=PARK_SIZING_CORNER, path=SPEC_PATH, step=1e-4):
    """Parked-to-switching resistance ratios, below and above 1, that cost `share` of amam_dev.

    The deviation is the fitted AM-AM deviation with an ideal VPARK at the
    corner, with the parked path at ratio times the switching path.
    """
    if isinstance(share, bool) or not isinstance(share, (int, float)) or not 0 < share < math.inf:
        raise ValueError(f"share {share!r} must be a positive number")
    limit = share * spec_limit("amam_dev", "max", path)
    switch = unit_ron(corner_name)

    def cost(ratio):
        return loaded_deviation(corner_name, None, park_ohm=ratio * switch, path=path)

    def edge(inside, outside):
        if cost(outside) <= limit:
            raise ValueError(f"a parked path at {outside} times the switching path still costs "
                             f"at most {limit:g} LSB")
        while abs(outside - inside) > step:
            middle = 0.5 * (inside + outside)
            if cost(middle) <= limit:
                inside = middle
            else:
                outside = middle
        return inside

    return edge(1.0, 0.1), edge(1.0, 10.0)


# Study decks

def _kit_paths():
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise SpecError("PDK_ROOT is not set")
    base = Path(root) / "ihp-sg13g2" / "libs.tech" / "ngspice"
    osdi = base / "osdi" / "psp103.osdi"
    models = base / "models" / "cornerMOSlv.lib"
    for needed in (osdi, models):
        if not needed.is_file():
            raise SpecError(f"kit file {needed} is missing")
    return osdi, models


def _device_line(instance, drain, gate, source, body, device):
    return (f"{instance} {drain} {gate} {source} {body} {device.model} "
            f"w={device.w_um:g}u l={device.l_um:g}u ng={device.ng}")


def ron_deck(corner_name="tt", drop=0.05, path=SPEC_PATH):
    entry = corner(corner_name, path)
    osdi, models = _kit_paths()
    devices = stack()
    lines = [
        f"* unit stack on-resistance, {entry.name}, from python -m embgrid.sizing",
        f".lib {models} mos_{entry.process}",
        f".temp {entry.temp:g}",
        f".param vdd={entry.vdd:g} vmid={entry.vmid:g} vpark={entry.vpark:g} "
        f"vsl=0.45 drop={drop:g}",
        "",
        "* NMOS stack with out low",
        "vng ng 0 vmid",
        "vnout nout 0 drop",
        _device_line("xmn2", "nout", "ng", "midn", "midn", devices["MN2"]),
        _device_line("xmn1", "midn", "ng", "0", "0", devices["MN1"]),
        "",
        "* PMOS stack with out high",
        "vdd vdd 0 vdd",
        "vpg pg 0 vmid",
        "vpout pout 0 'vdd-drop'",
        _device_line("xmp1", "midp", "pg", "vdd", "vdd", devices["MP1"]),
        _device_line("xmp2", "pout", "pg", "midp", "midp", devices["MP2"]),
        "",
        "* parked path, MP2 gate at sl and CP gate at VDRV",
        "vpk vpk 0 vpark",
        "vkout kout 0 'vpark+drop'",
        "vsl sl 0 vsl",
        "vsh sh 0 vdd",
        _device_line("xmp2k", "kout", "sl", "kmid", "kmid", devices["MP2"]),
        _device_line("xcp", "kmid", "sh", "vpk", "vpk", devices["CP"]),
        "",
        ".control",
        f"pre_osdi {osdi}",
        "option num_threads=1",
        "op",
        "let ron_nmos = v(nout)/(-i(vnout))",
        "let ron_pmos = (v(vdd)-v(pout))/i(vpout)",
        "let ron_park = (v(kout)-v(vpk))/(-i(vkout))",
        "print ron_nmos ron_pmos ron_park",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def switching_deck(corner_name="tt", edge=30e-12, periods=12, path=SPEC_PATH):
    entry = corner(corner_name, path)
    osdi, models = _kit_paths()
    devices = stack()
    period = 1.0 / CARRIER_HZ
    start = (periods - 1) * period
    stop = periods * period
    lines = [
        f"* unit switching charge with out unloaded, {entry.name}, from python -m embgrid.sizing",
        f".lib {models} mos_{entry.process}",
        f".temp {entry.temp:g}",
        f".param vdd={entry.vdd:g} vmid={entry.vmid:g} vpark={entry.vpark:g} "
        f"per={period:.9g} tr={edge:g}",
        "vdd vdd 0 vdd",
        "vmid vmid 0 vmid",
        "vpk vpk 0 vpark",
        "",
        "* MP1 gate between VMID (on) and VDRV, MN1 gate between 0 and VMID (on)",
        "vg1 gp1 0 pulse('vdd' 'vmid' 0 tr tr 'per/2-tr' per)",
        "vg2 gn1 0 pulse(0 'vmid' 'per/2' tr tr 'per/2-tr' per)",
        _device_line("xmp1", "midp", "gp1", "vdd", "vdd", devices["MP1"]),
        _device_line("xmp2", "out", "vmid", "midp", "midp", devices["MP2"]),
        _device_line("xmn2", "out", "vmid", "midn", "midn", devices["MN2"]),
        _device_line("xmn1", "midn", "gn1", "0", "0", devices["MN1"]),
        "",
        "* clamps off, CP gate sh and CN gate sl at VMID",
        _device_line("xcp", "midp", "vmid", "vpk", "vpk", devices["CP"]),
        _device_line("xcn", "midn", "vmid", "vmid", "vmid", devices["CN"]),
        "",
        ".control",
        f"pre_osdi {osdi}",
        "option num_threads=1",
        f"tran 0.5p {stop:.9g}",
        "let ig1 = abs(i(vg1))",
        "let ig2 = abs(i(vg2))",
        f"meas tran q_vddpa integ i(vdd) from={start:.9g} to={stop:.9g}",
        f"meas tran q_mp1_abs integ ig1 from={start:.9g} to={stop:.9g}",
        f"meas tran q_mn1_abs integ ig2 from={start:.9g} to={stop:.9g}",
        "let charge_vddpa = -q_vddpa",
        "let charge_mp1_gate = q_mp1_abs/2",
        "let charge_mn1_gate = q_mn1_abs/2",
        "print charge_vddpa charge_mp1_gate charge_mn1_gate",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


# Report

def report(path=SPEC_PATH):
    ropt = design_ropt(path)
    side = unit_capacitor(path)[0]
    cu = unit_capacitance(path)
    network = design_network(path)
    lines = [
        f"Ropt            {ropt:.1f} ohm",
        f"unit capacitor  {side:.2f} um square, {cu * 1e15:.2f} fF",
        f"array           {UNITS * cu * 1e12:.3f} pF, {reactance(UNITS * cu):.2f} ohm",
        f"network         L1 {network.l1 * 1e9:.3f} nH, C2 {network.c2 * 1e12:.3f} pF, "
        f"L3 {network.l3 * 1e9:.3f} nH, efficiency {network.efficiency():.3f}",
        f"Zin             {network.input_impedance():.4f} ohm",
        f"bottom plate    {bottom_plate_capacitance(side, side) * 1e15:.2f} fF",
    ]
    for name, figures in STACK_RON_OHM.items():
        lines.append(f"Ron {name:9s}   N {figures['nmos']:.2f}, P {figures['pmos']:.2f}, "
                     f"parked {figures['park']:.2f}, array {array_on_resistance(unit_ron(name)):.3f} ohm")
    for name in STACK_RON_OHM:
        for code in (UNITS, UNITS // 2):
            budget = design_budget(code, name, path)
            lines.append(
                f"budget {name:9s} code {code:2d}: pout {budget.pout_dbm:.2f} dBm, "
                f"drain {100 * budget.drain_efficiency:.1f} %, "
                f"total {100 * budget.total_efficiency:.1f} %, "
                f"formula ratio {formula_ratio(code, name, path):.4f}")
            lines.append(
                f"  mW: VDDPA {1e3 * budget.drain_watt:.1f}, network in {1e3 * budget.network_watt:.1f}, "
                f"conduction {1e3 * budget.conduction_watt:.1f}, "
                f"charge sharing {1e3 * budget.charge_sharing_watt:.1f} "
                f"(parked path {1e3 * budget.parked_conduction_watt:.1f}), "
                f"stack {1e3 * budget.stack_switching_watt:.1f}, "
                f"bottom plate {1e3 * budget.bottom_plate_watt:.1f}, drivers {1e3 * budget.driver_watt:.1f}")
    bank = design_vpark_decap(path)
    decap = bank.capacitance
    lines.append(f"VPARK decap     {decap * 1e12:.0f} pF for "
                 f"{VPARK_MODEL_FRACTION * VPARK_DEV_SHARE * spec_limit('amam_dev', 'max', path):.2f} LSB "
                 f"in the open-circuit model ({VPARK_MODEL_FRACTION:g} of the "
                 f"{VPARK_DEV_SHARE * spec_limit('amam_dev', 'max', path):.2f} LSB share) "
                 f"with {VPARK_FEED_HENRY * 1e9:g} nH")
    lines.append(f"  drawn as {bank.devices} cap_cmim of {bank.side_um:.2f} um square, "
                 f"{bank.drawn * 1e12:.2f} pF, {bank.area_um2:,.0f} um2 of MIM")
    for name in STACK_RON_OHM:
        lines.append(f"  loaded {name:9s}: fitted deviation {loaded_deviation(name, None, path=path):.3f} LSB "
                     f"with ideal VPARK, {loaded_deviation(name, decap, path=path):.3f} LSB with the decap")
    for value in (0.0, 35e-12, decap):
        levels = open_circuit_codes(feed_impedance(value), cu)
        lines.append(f"  decap {value * 1e12:5.1f} pF: code 32 at {levels[32]:.3f} LSB, "
                     f"largest error {code_error_lsb(levels):.3f} LSB, "
                     f"fitted deviation {fitted_deviation(levels):.3f} LSB")
    lines.append("  study deck cases with 1 ohm in the feed:")
    for code, value in ((32, 0.0), (32, 35e-12), (32, decap), (21, decap)):
        level = open_circuit_codes(feed_impedance(value, resistance=1.0), cu, codes=[code])[code]
        lines.append(f"    code {code}, decap {value * 1e12:4.1f} pF: {level:.4f} LSB")
    for rail, bank in design_rail_decaps().items():
        ripple = rail_ripple(RAIL_HARMONICS_A[rail], bank.capacitance)
        lines.append(f"{rail} decap{' ' * (6 - len(rail))}{bank.capacitance * 1e12:.0f} pF to {RAIL_RETURNS[rail]} for "
                     f"{1e3 * ripple:.2f} mV rms with {RAIL_FEED_HENRY * 1e9:g} nH (limit "
                     f"{1e3 * RAIL_RIPPLE_LIMIT_V:g} mV), drawn as {bank.devices} cap_cmim of {bank.side_um:.2f} um "
                     f"square, {bank.area_um2:,.0f} um2 of MIM")
    return "\n".join(lines)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m embgrid.sizing")
    commands = parser.add_subparsers(dest="command", required=True)
    commands.add_parser("report")
    deck = commands.add_parser("deck")
    deck.add_argument("kind", choices=["ron", "switching"])
    deck.add_argument("--corner", default="tt")
    arguments = parser.parse_args(argv)
    if arguments.command == "report":
        print(report())
    elif arguments.kind == "ron":
        sys.stdout.write(ron_deck(arguments.corner))
    else:
        sys.stdout.write(switching_deck(arguments.corner))
    return 0


if __name__ == "__main__":
    sys.exit(main())
