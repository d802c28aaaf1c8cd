import sys
from pathlib import Path

from bench import Setup

sys.path.append(str(Path(__file__).resolve().parent.parent / "monoflop"))
import netlist  # noqa: E402  the monoflop study's netlist editor

# BIAS BLOCKS
# An unloaded bias_mirror copied by ideal voltage sources gives the settled
# levels of the drawn mirror and divider without any kick from the cells.
IDEAL = """xreference ibias_dead vbias_ideal vref_ideal vdd vss bias_mirror
ebias vbias_dead 0 vbias_ideal 0 1
eref vref_dead 0 vref_ideal 0 1"""

SHARED = "xbias ibias_dead vbias_dead vref_dead vdd vss bias_mirror"

SHARED_VBIAS = """xbias ibias_dead vbias_dead vref_ideal vdd vss bias_mirror
eref vref_dead 0 vref_ideal 0 1"""


def base(files):
    return [files["readout_cell"], files["bias_mirror"], files["spad_model"]]


# EXPERIMENTS
def scaling(files, corners, folder):
    """m = 15 instance against m = 1, ideal bias, all cells fire"""
    return [Setup(f"scaling_m{others}_{corner.name}", corner, IDEAL, base(files), others=others)
            for corner in corners for others in (1, 15)]


def shared(files, corners, folder):
    """drawn bias_mirror shared by 16 and 64 cells, ideal vref_dead, all cells fire"""
    return [Setup(f"shared_{others + 1}_{corner.name}", corner, SHARED_VBIAS, base(files), others=others)
            for corner in corners for others in (15, 63)]


def alone(files, corners, folder):
    """drawn bias_mirror, cell under test fires alone beside 15 idle cells"""
    return [Setup(f"alone_{corner.name}", corner, SHARED, base(files), scenario="alone")
            for corner in corners]


# KICK CHARGE
# The cell under test gets its own gate nodes for the ramp sink Mt4, the tail
# source Mc6 and the reference input Mc2, each fed through a zero-volt source
# from the ideal bias, so that the charge into each gate can be integrated.
KICK_GATES = {"XMt4": "ramp", "XMc6": "tail", "XMc2": "ref"}
KICK_BIAS = IDEAL.replace("ebias vbias_dead", "ebias vbias_source").replace(
    "eref vref_dead", "eref vref_source") + """
vstep_bias vbias_dead vbias_source pwl(0 0 40n 0 40.1n 1m)
vstep_ref vref_dead vref_source pwl(0 0 40n 0 40.1n 1m)
vsense_ramp vbias_dead kick_ramp 0
vsense_tail vbias_dead kick_tail 0
vsense_ref vref_dead kick_ref 0"""


def kick_netlist(files, folder):
    cell = netlist.Subckt(files["readout_cell"].read_text(), "readout_cell")
    for name, node in KICK_GATES.items():
        drain, _, source, bulk = cell.find(name).nodes
        cell.connect(name, [drain, f"kick_{node}", source, bulk])
    # The new gate nodes become ports so that the bench reaches them.
    cell.header[0] = cell.header[0] + " kick_ramp kick_tail kick_ref"
    folder.mkdir(parents=True, exist_ok=True)
    path = folder / "readout_cell_kick.spice"
    path.write_text(cell.text())
    return path


def kick(files, corners, folder):
    """gate charge of one firing cell into Mt4, Mc6 and Mc2, ideal bias"""
    path = kick_netlist(files, folder)
    measures = ["meas tran t_trip when v(xdut.trip_b)=$&half fall=1 from=50n"]
    for gate in ("ramp", "tail", "ref"):
        measures += [
            f"meas tran q_step_{gate} integ i(vsense_{gate}) from=39.9n to=48n",
            f"meas tran q_on_{gate} integ i(vsense_{gate}) from=49.9n to=60n",
            f"meas tran q_trip_{gate} integ i(vsense_{gate}) from=49.9n to=$&t_trip",
            "let trip_after = t_trip + 20n",
            f"meas tran q_off_{gate} integ i(vsense_{gate}) from=$&t_trip to=$&trip_after",
        ]
    figures = ("t_trip",) + tuple(f"q_{phase}_{gate}" for gate in ("ramp", "tail", "ref")
                                  for phase in ("step", "on", "trip", "off"))
    setups = []
    for corner in corners:
        setup = Setup(f"kick_{corner.name}", corner, KICK_BIAS,
                      [path, files["bias_mirror"], files["spad_model"]], others=0,
                      measures=[f"let half = {corner.vdd / 2}"] + measures, figures=figures,
                      dut_nodes="kick_ramp kick_tail kick_ref",
                      saves=[f"i(vsense_{gate})" for gate in ("ramp", "tail", "ref")])
        setups.append(setup)
    return setups


# KICK COMPENSATION IN THE CELL
# An nfet with its gate on vbias_dead and drain and source on busy_b forms a
# channel when busy_b falls, at the moment the ramp sink and the tail source
# give gate charge back, and loses it again when busy_b rises at the trip.
def compensated_netlist(files, folder, width, length):
    cell = netlist.Subckt(files["readout_cell"].read_text(), "readout_cell")
    cell.copy("XMt4", "XMk", ["busy_b", "vbias_dead", "busy_b", "vss"], W=width, L=length)
    folder.mkdir(parents=True, exist_ok=True)
    path = folder / f"readout_cell_k{width:g}x{length:g}.spice"
    path.write_text(cell.text())
    return path


COMPENSATION = ((1, 2), (2, 2), (3, 2), (4, 1), (2, 4))


def compensation(files, corners, folder):
    """compensating nfet on busy_b in every cell, drawn bias_mirror shared by 16 cells, ideal vref_dead"""
    setups = []
    for width, length in COMPENSATION:
        path = compensated_netlist(files, folder, width, length)
        for corner in corners:
            setups.append(Setup(f"k{width:g}x{length:g}_16_{corner.name}", corner, SHARED_VBIAS,
                                [path, files["bias_mirror"], files["spad_model"]]))
    return setups


# PER-COLUMN BIAS
# bias_mirror stays as drawn and its pfet diode gate (the ibias_dead node) is
# copied into each column. There a copy of Mnr makes the column's
# vbias_dead, and a five-transistor buffer drives the column's vref_dead from
# a poly divider of about 10 MOhm.
COLUMN = """.subckt bias_column ibias_dead vref_tap vbias_dead vref_dead vdd vss
xmpc vbias_dead ibias_dead vdd vdd sky130_fd_pr__pfet_01v8_lvt W=8 L=8
xmnc vbias_dead vbias_dead vss vss sky130_fd_pr__nfet_01v8_lvt W=2 L=6
xmbd vss vbias_dead vss vss sky130_fd_pr__nfet_01v8_lvt W=10 L=10 m={bias_decap}
xmi1 buffer_d vref_tap buffer_tail vss sky130_fd_pr__nfet_01v8_lvt W={input_w} L={input_l}
xmi2 vref_dead vref_dead buffer_tail vss sky130_fd_pr__nfet_01v8_lvt W={input_w} L={input_l}
xml1 buffer_d buffer_d vdd vdd sky130_fd_pr__pfet_01v8_lvt W={load_w} L={load_l}
xml2 vref_dead buffer_d vdd vdd sky130_fd_pr__pfet_01v8_lvt W={load_w} L={load_l}
xmtl buffer_tail vbias_dead vss vss sky130_fd_pr__nfet_01v8_lvt W={tail_w} L=6
xmrd vss vref_dead vss vss sky130_fd_pr__nfet_01v8_lvt W=10 L=10 m={ref_decap}
.ends

.subckt vref_divider vref_tap vdd vss
xrt vdd vref_tap vss sky130_fd_pr__res_xhigh_po w=0.35 l={divider_l}
xrm vref_tap divider_m vss sky130_fd_pr__res_xhigh_po w=0.35 l={divider_l}
xrb divider_m vss vss sky130_fd_pr__res_xhigh_po w=0.35 l={divider_l}
.ends
"""

COLUMN_DEFAULTS = dict(bias_decap=4, ref_decap=6, input_w=4, input_l=4, load_w=2, load_l=4,
                       tail_w=2, divider_l=460)


def column_block(vref="buffer", **values):
    settings = dict(COLUMN_DEFAULTS, **values)
    params = ".param " + " ".join(f"{key}={value}" for key, value in settings.items())
    lines = [params,
             "xbias ibias_dead vbias_master vref_master vdd vss bias_mirror",
             "xdivider vref_tap vdd vss vref_divider"]
    if vref == "ideal":
        lines += ["xcolumn ibias_dead vref_tap vbias_dead vref_buffer vdd vss bias_column",
                  "ireference ibias_reference 0 1u",
                  "xreference ibias_reference vbias_ideal vref_ideal vdd vss bias_mirror",
                  "eref vref_dead 0 vref_ideal 0 1"]
    else:
        lines += ["xcolumn ibias_dead vref_tap vbias_dead vref_dead vdd vss bias_column"]
    return "\n".join(lines)


def column_file(folder):
    folder.mkdir(parents=True, exist_ok=True)
    path = folder / "bias_column.spice"
    path.write_text(COLUMN)
    return path


TAP = ["meas tran vtap find v(vref_tap) at=49n"]


def column(files, corners, folder):
    """per-column diode with 4 x 100 um2 decoupling and buffered vref_dead, cell with Mk 2/2"""
    path = column_file(folder)
    fixed = [compensated_netlist(files, folder, 2, 2), files["bias_mirror"], files["spad_model"], path]
    return [Setup(f"column_k2x2_{corner.name}", corner, column_block(), fixed,
                  measures=TAP, figures=("vtap",), saves=["v(vref_tap)"]) for corner in corners]


def decoupling(files, corners, folder):
    """drawn cell, per-column diode with 1 to 64 x 100 um2 of decoupling, ideal vref_dead"""
    path = column_file(folder)
    plain = [files["readout_cell"], files["bias_mirror"], files["spad_model"], path]
    return [Setup(f"decoupling_{decap}_{corner.name}", corner, column_block("ideal", bias_decap=decap), plain)
            for decap in (1, 4, 16, 64) for corner in corners]


def chosen(files, folder):
    path = column_file(folder)
    return [compensated_netlist(files, folder, 2, 2), files["bias_mirror"], files["spad_model"], path]


def powerup(files, corners, folder):
    """1 us ramp of vdd and ibias_dead, reset at 10 us, all cells fire; chosen bias, and drawn cell on the drawn mirror"""
    setups = [Setup(f"powerup_column_{corner.name}", corner, column_block(), chosen(files, folder),
                    scenario="powerup") for corner in corners]
    setups += [Setup(f"powerup_drawn_{corner.name}", corner, SHARED, base(files), scenario="powerup")
               for corner in corners]
    return setups


def alone_column(files, corners, folder):
    """chosen bias, cell under test fires alone beside 15 idle cells"""
    return [Setup(f"alone_column_{corner.name}", corner, column_block(), chosen(files, folder), scenario="alone")
            for corner in corners]


BUFFERS = (dict(input_l=1, load_l=2), dict(input_l=2, load_l=4), dict(input_l=4, load_l=4),
           dict(input_w=8, input_l=4, load_l=8))


def buffer(files, corners, folder):
    """buffer sizes against the offset of vref_dead from the divider tap, cell with Mk 2/2"""
    path = column_file(folder)
    fixed = [compensated_netlist(files, folder, 2, 2), files["bias_mirror"], files["spad_model"], path]
    setups = []
    for index, sizes in enumerate(BUFFERS):
        for corner in corners:
            setups.append(Setup(f"buffer{index}_{corner.name}", corner, column_block(**sizes), fixed,
                                measures=TAP, figures=("vtap",), saves=["v(vref_tap)"]))
    return setups


# PIXEL BENCH
# The pixel bench netlist at each corner: the drawn cell on the drawn mirror,
# the cell with Mk on the drawn mirror, and the cell with Mk on the chosen bias.
CHOSEN_PIXEL_BIAS = """xmaster ibias_dead vbias_master vref_master vdd 0 bias_mirror
xdivider vref_tap vdd 0 vref_divider
xcolumn ibias_dead vref_tap vbias_dead vref_dead vdd 0 bias_column"""


def pixel_bench(files, corners, folder):
    """pixel bench rows: drawn cell and mirror, cell with Mk 2/2 on the drawn mirror, and on the chosen bias"""
    cell = compensated_netlist(files, folder, 2, 2).read_text()
    path = column_file(folder)
    params = ".param " + " ".join(f"{key}={value}" for key, value in COLUMN_DEFAULTS.items())
    setups = []
    for corner in corners:
        setups.append(Setup(f"pixel_drawn_{corner.name}", corner, None, [], scenario="pixel"))
        setups.append(Setup(f"pixel_k2x2_{corner.name}", corner, None, [], scenario="pixel", cell=cell))
        setups.append(Setup(f"pixel_chosen_{corner.name}", corner, params + "\n" + CHOSEN_PIXEL_BIAS, [path],
                            scenario="pixel", cell=cell))
    return setups


# STAGGERED EVENTS AND MISMATCH
DELAYS = (-30, -10, 10, 25, 40, 45, 50)


def stagger(files, corners, folder):
    """chosen bias, the cell under test fires the given ns after the 15 others (before them if negative)"""
    return [Setup(f"stagger_{delay:+d}_{corner.name}".replace("+", "p").replace("-", "m"), corner,
                  column_block(), chosen(files, folder), delay=delay)
            for corner in corners for delay in DELAYS]


SEEDS = (1, 2, 3, 4, 5)


def mismatch(files, corners, folder):
    """chosen bias and ideal bias, all cells fire, mismatch at tt 1.0 V with fixed seeds"""
    tt = [corner for corner in corners if corner.name == "tt"]
    setups = []
    for corner in tt:
        for seed in SEEDS:
            setups.append(Setup(f"mismatch_column_{seed}", corner, column_block(), chosen(files, folder),
                                seed=seed, vdd=1.0, measures=TAP, figures=("vtap",), saves=["v(vref_tap)"]))
            setups.append(Setup(f"mismatch_ideal_{seed}", corner, IDEAL, base(files), seed=seed, vdd=1.0))
    return setups


# PERIPHERY CURRENT
# bias_mirror, the divider and four bias_column cells, without readout cells.
# The current into the ibias_dead pin comes from outside and is not counted.
FOUR_COLUMNS = "\n".join([
    "vsense_master vdd vdd_master 0",
    "vsense_divider vdd vdd_divider 0",
    "vsense_columns vdd vdd_columns 0",
    "xmaster ibias_dead vbias_master vref_master vdd_master vss bias_mirror",
    "xdivider vref_tap vdd_divider vss vref_divider",
] + [f"xcolumn{index} ibias_dead vref_tap vbias_dead{index} vref_dead{index} vdd_columns vss bias_column"
     for index in range(4)])
CURRENT_MEASURES = [f"let {name}_current = i(vsense_{name})" for name in ("master", "divider", "columns")]
CURRENT_MEASURES += [f"print {name}_current" for name in ("master", "divider", "columns")]


def periphery(files, corners, folder):
    """current from vdd into bias_mirror, the divider and four bias_column cells"""
    path = column_file(folder)
    params = ".param " + " ".join(f"{key}={value}" for key, value in COLUMN_DEFAULTS.items())
    setups = []
    for corner in corners:
        setups.append(Setup(f"periphery_chosen_{corner.name}", corner, params + "\n" + FOUR_COLUMNS,
                            [files["bias_mirror"], path], scenario="current", measures=CURRENT_MEASURES,
                            figures=("master_current", "divider_current", "columns_current")))
        setups.append(Setup(f"periphery_drawn_{corner.name}", corner, SHARED, [files["bias_mirror"]],
                            scenario="current"))
    return setups


# Run order of `run.py` without arguments.
EXPERIMENTS = {function.__name__: function for function in (
    scaling, kick, shared, alone, decoupling, compensation, buffer, column, alone_column, stagger, powerup,
    mismatch, pixel_bench, periphery)}
