import os
import tomllib
from dataclasses import dataclass, field
from pathlib import Path

HERE = Path(__file__).resolve().parent
ROOT = HERE.parent.parent
LIMITS = ROOT / "signoff" / "readout_column.limits.toml"
END_MARK = "bias_study_end"

# Times in ns. The power-up runs wait WAIT after the start of the supply ramp.
RESET = (10, 30)
EVENT = 50
STOP = 200
RAMP = 1000
WAIT = 10000
SAMPLES = (2, 3, 4, 6, 8)


@dataclass(frozen=True)
class Corner:
    name: str
    process: str
    vdd: float
    temp: float
    res: str = "nom"
    cap: str = "nom"


def corners(path=LIMITS):
    with open(path, "rb") as handle:
        table = tomllib.load(handle)
    found = [Corner(entry["name"], entry["process"], float(entry["vdd"]), float(entry["temp"]),
                    entry.get("res", "nom"), entry.get("cap", "nom")) for entry in table.get("corner", [])]
    if not found:
        raise SystemExit(f"{path}: no corners")
    return {corner.name: corner for corner in found}


def models():
    if "PDK_ROOT" not in os.environ:
        raise SystemExit("PDK_ROOT is not set")
    return Path(os.environ["PDK_ROOT"]) / os.environ.get("PDK", "sky130A") / "libs.tech/combined/continuous"


@dataclass
class Setup:
    """One column bench: the cell under test, `others` more cells in one
    instance of that multiplicity, the bias block and the stimulus."""
    name: str
    corner: Corner
    bias: str                      # instance lines of the bias block
    includes: list                 # netlist files
    others: int = 15
    scenario: str = "flash"        # flash, alone, powerup
    seed: int = 0                  # mismatch seed, 0 for none
    vdd: float = None              # supply other than the corner's
    saves: list = field(default_factory=list)
    extra: str = ""
    measures: list = field(default_factory=list)   # more control lines
    figures: tuple = ()                            # names they print
    dut_nodes: str = ""                            # more ports of the cell under test
    cell: str = None                               # readout_cell subckt for the pixel bench
    mirror: str = None                             # bias_mirror subckt for the pixel bench
    delay: float = 0                               # event of the cell under test after the others, ns

    @property
    def supply(self):
        return self.corner.vdd if self.vdd is None else self.vdd


def current_deck(setup):
    """Operating point of the bias block alone, with the current drawn from
    vdd and the voltage across the ibias_dead source."""
    corner = setup.corner
    base = models()
    lines = [
        f"* bias study {setup.name}, {corner.name}: periphery current",
        ".param MC_MM_SWITCH=0 MC_PR_SWITCH=0 corner_factor=1 process_mc_factor=1 mismatch_factor=1",
        f".include {base}/parameters_fet_{corner.process}.spice",
        f".include {base}/parameters_res_{corner.res}.spice",
        f".include {base}/parameters_cap_{corner.cap}.spice",
        f".include {base}/models_global.spice",
        f".include {base}/models_fet.spice",
        f".include {base}/models_resistors.spice",
        f".include {base}/models_capacitors.spice",
    ] + [f".include {path}" for path in setup.includes] + [
        f".param vdd={setup.supply}",
        f".temp {corner.temp:g}",
        ".option num_threads=1",
        f"vdd vdd 0 {setup.supply}",
        "ibias ibias_dead 0 1u",
        "vss vss 0 0",
        setup.bias,
        ".control",
        "op",
        "let vdd_current = -i(vdd)",
        "print vdd_current",
    ] + setup.measures + [
        "let t_end = 0",
        "print t_end",
        f"echo {END_MARK}",
        ".endc",
        ".end",
        "",
    ]
    return "\n".join(lines), 0


def deck(setup):
    if setup.scenario == "current":
        return current_deck(setup)
    corner = setup.corner
    vdd = setup.supply
    base = models()
    mismatch = 1 if setup.seed else 0
    powerup = setup.scenario == "powerup"
    start = WAIT if powerup else 0
    reset_on, reset_off = start + RESET[0], start + RESET[1]
    first = start + EVENT
    event = first + max(setup.delay, 0)
    others_event = first + max(-setup.delay, 0)
    stop = start + STOP + abs(setup.delay)
    lines = [
        f"* bias study {setup.name}, {corner.name}: {corner.process} {vdd} V {corner.temp:g} C, "
        f"res {corner.res}, cap {corner.cap}, {setup.scenario}",
        f".param MC_MM_SWITCH={mismatch} MC_PR_SWITCH=0 corner_factor=1 process_mc_factor=1 mismatch_factor=1",
        f".include {base}/parameters_fet_{corner.process}.spice",
        f".include {base}/parameters_res_{corner.res}.spice",
        f".include {base}/parameters_cap_{corner.cap}.spice",
        f".include {base}/models_global.spice",
        f".include {base}/models_fet.spice",
        f".include {base}/models_resistors.spice",
        f".include {base}/models_capacitors.spice",
    ]
    lines += [f".include {path}" for path in setup.includes]
    lines += [
        f".param vdd={vdd}",
        f".temp {corner.temp:g}",
        ".option num_threads=1 method=gear",
    ]
    if setup.seed:
        lines.append(f".option seed={setup.seed}")
    lines += ["", "* SUPPLIES"]
    if powerup:
        lines += [
            f"vdd vdd 0 pwl(0 0 {RAMP}n {vdd})",
            f"ibias ibias_dead 0 pwl(0 0 {RAMP}n 1u)",
        ]
    else:
        lines += [f"vdd vdd 0 {vdd}", "ibias ibias_dead 0 1u"]
    lines += [
        "vss vss 0 0",
        "",
        "* BIAS",
        setup.bias,
        "",
        "* COLUMN",
        " ".join(["xdut spad vbias_dead vref_dead reset row_sel row_sel_b vdd vdd vdd vss",
                  setup.dut_nodes, "readout_cell"]).replace("  ", " "),
        "xspad spad event vss spad_model",
    ]
    if setup.others:
        lines += [
            f"xothers spad_others vbias_dead vref_dead reset row_sel row_sel_b vdd vdd vdd vss readout_cell m={setup.others}",
            f"xspad_others spad_others event_others vss spad_model m={setup.others}",
        ]
    lines += [
        "erowb row_sel_b 0 vdd 0 1",
        "vrow row_sel 0 0",
        "",
        "* STIMULUS",
        f"vreset reset 0 pwl(0 0 {reset_on}n 0 {reset_on + 0.1}n {{vdd}} {reset_off}n {{vdd}} {reset_off + 0.1}n 0)",
        f"vevent event 0 pwl(0 0 {event}n 0 {event + 0.1}n 1 {event + 1}n 1 {event + 1.1}n 0)",
    ]
    if setup.others:
        level = 0 if setup.scenario == "alone" else 1
        lines.append(f"vevent_others event_others 0 pwl(0 0 {others_event}n 0 {others_event + 0.1}n {level} "
                     f"{others_event + 1}n {level} {others_event + 1.1}n 0)")
    if setup.extra:
        lines += ["", setup.extra]

    low = vdd / 10
    half = vdd / 2
    step = "1n" if powerup else "0.05n"
    maximum = "0.5n" if powerup else "0.1n"
    saves = " ".join(["v(spad)", "v(event)", "v(event_others)", "v(vbias_dead)", "v(vref_dead)", "v(xdut.trip_b)"]
                     + (["v(spad_others)"] if setup.others else []) + setup.saves)
    lines += [
        "",
        ".control",
        f"save {saves}",
        f"tran {step} {stop}n 0 {maximum}",
        "meas tran t_event when v(event)=0.5 rise=1",
        f"meas tran t_rearm when v(spad)={low:g} fall=1 from={event + 2}n",
        f"meas tran vbias_before find v(vbias_dead) at={first - 1}n",
        f"meas tran vref_before find v(vref_dead) at={first - 1}n",
        f"meas tran vbias_peak max v(vbias_dead) from={first}n to={stop}n",
        f"meas tran vbias_least min v(vbias_dead) from={first}n to={stop}n",
        f"meas tran vref_least min v(vref_dead) from={first}n to={stop}n",
        f"meas tran vbias_trip find v(vbias_dead) when v(xdut.trip_b)={half:g} fall=1 from={event}n",
        f"meas tran vref_trip find v(vref_dead) when v(xdut.trip_b)={half:g} fall=1 from={event}n",
        f"meas tran vbias_end find v(vbias_dead) at={stop - 1}n",
        f"meas tran vref_end find v(vref_dead) at={stop - 1}n",
    ]
    if setup.others and setup.scenario != "alone":
        lines += [
            f"meas tran t_event_others when v(event_others)=0.5 rise=1",
            f"meas tran t_rearm_others when v(spad_others)={low:g} fall=1 from={others_event + 2}n",
        ]
    lines += setup.measures
    if powerup:
        lines += [
            f"meas tran vbias_wait find v(vbias_dead) at={WAIT}n",
            f"meas tran vref_wait find v(vref_dead) at={WAIT}n",
        ]
        for microseconds in SAMPLES:
            lines += [
                f"meas tran vbias_{microseconds}us find v(vbias_dead) at={microseconds}u",
                f"meas tran vref_{microseconds}us find v(vref_dead) at={microseconds}u",
            ]
    lines += [
        "let t_end = time[length(time) - 1]",
        "print t_end",
        f"echo {END_MARK}",
        ".endc",
        ".end",
        "",
    ]
    return "\n".join(lines), stop * 1e-9
