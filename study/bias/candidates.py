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
# The charge drawn from vdd while the cells fire grows by one cell's charge
# per cell of the m instance if ngspice multiplies every element in it.
SUPPLY_CHARGE = ["meas tran supply_charge integ i(vdd) from=45n to=150n"]


def scaling(files, corners, folder):
    """cell under test beside no other cell, an m = 1 and an m = 15 instance, ideal bias, all cells fire"""
    return [Setup(f"scaling_m{others}_{corner.name}", corner, IDEAL, base(files), others=others,
                  measures=SUPPLY_CHARGE, figures=("supply_charge",), saves=["i(vdd)"])
            for corner in corners for others in (0, 1, 15)]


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
# a poly divider of about 10 MOhm. The chosen runs use the drawn bias_column
# and vref_divider; the sweeps below use this copy with sizes as parameters.
COLUMN = """.subckt bias_column_variant ibias_dead vref_tap vbias_dead vref_dead vdd vss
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

.subckt vref_divider_variant vref_tap vdd vss
xrt vdd vref_tap vss sky130_fd_pr__res_xhigh_po w=0.35 l={divider_l}
xrm vref_tap divider_m vss sky130_fd_pr__res_xhigh_po w=0.35 l={divider_l}
xrb divider_m vss vss sky130_fd_pr__res_xhigh_po w=0.35 l={divider_l}
.ends
"""

COLUMN_DEFAULTS = dict(bias_decap=4, ref_decap=6, input_w=4, input_l=4, load_w=2, load_l=4,
                       tail_w=2, divider_l=460)


def column_block(vref="buffer", variant=False, **values):
    """Instances of the bias cells, the drawn ones or the study's variant
    with sizes from COLUMN_DEFAULTS and values."""
    suffix = "_variant" if variant else ""
    lines = ["xbias ibias_dead vbias_master vref_master vdd vss bias_mirror",
             f"xdivider vref_tap vdd vss vref_divider{suffix}"]
    if variant:
        settings = dict(COLUMN_DEFAULTS, **values)
        lines.insert(0, ".param " + " ".join(f"{key}={value}" for key, value in settings.items()))
    elif values:
        raise ValueError("sizes given for the drawn bias cells")
    if vref == "ideal":
        lines += [f"xcolumn ibias_dead vref_tap vbias_dead vref_buffer vdd vss bias_column{suffix}",
                  "ireference ibias_reference 0 1u",
                  "xreference ibias_reference vbias_ideal vref_ideal vdd vss bias_mirror",
                  "eref vref_dead 0 vref_ideal 0 1"]
    else:
        lines += [f"xcolumn ibias_dead vref_tap vbias_dead vref_dead vdd vss bias_column{suffix}"]
    return "\n".join(lines)


def column_file(folder):
    folder.mkdir(parents=True, exist_ok=True)
    path = folder / "bias_column_variant.spice"
    path.write_text(COLUMN)
    return path


TAP = ["meas tran vtap find v(vref_tap) at=49n"]


def column(files, corners, folder):
    """drawn bias_column and vref_divider, cell with Mk 2/2"""
    return [Setup(f"column_k2x2_{corner.name}", corner, column_block(), chosen(files, folder),
                  measures=TAP, figures=("vtap",), saves=["v(vref_tap)"]) for corner in corners]


def decoupling(files, corners, folder):
    """drawn cell, per-column diode with 1 to 64 x 100 um2 of decoupling, ideal vref_dead"""
    path = column_file(folder)
    plain = [files["readout_cell"], files["bias_mirror"], files["spad_model"], path]
    return [Setup(f"decoupling_{decap}_{corner.name}", corner, column_block("ideal", True, bias_decap=decap), plain)
            for decap in (1, 4, 16, 64) for corner in corners]


def chosen(files, folder):
    """The cell with Mk 2/2 and the drawn bias cells."""
    return [compensated_netlist(files, folder, 2, 2), files["bias_mirror"], files["spad_model"],
            files["bias_column"], files["vref_divider"]]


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
            setups.append(Setup(f"buffer{index}_{corner.name}", corner, column_block(variant=True, **sizes), fixed,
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
    drawn = [files["bias_column"], files["vref_divider"]]
    setups = []
    for corner in corners:
        setups.append(Setup(f"pixel_drawn_{corner.name}", corner, None, [], scenario="pixel"))
        setups.append(Setup(f"pixel_k2x2_{corner.name}", corner, None, [], scenario="pixel", cell=cell))
        setups.append(Setup(f"pixel_chosen_{corner.name}", corner, CHOSEN_PIXEL_BIAS, drawn,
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
    """current from vdd into bias_mirror, the drawn divider and four drawn bias_column cells"""
    setups = []
    for corner in corners:
        setups.append(Setup(f"periphery_chosen_{corner.name}", corner, FOUR_COLUMNS,
                            [files["bias_mirror"], files["bias_column"], files["vref_divider"]],
                            scenario="current", measures=CURRENT_MEASURES,
                            figures=("master_current", "divider_current", "columns_current")))
        setups.append(Setup(f"periphery_drawn_{corner.name}", corner, SHARED, [files["bias_mirror"]],
                            scenario="current"))
    return setups


# Run order of `run.py` without arguments.
EXPERIMENTS = {function.__name__: function for function in (
    scaling, kick, shared, alone, decoupling, compensation, buffer, column, alone_column, stagger, powerup,
    mismatch, pixel_bench, periphery)}


# EXTRACTED CELL
# `signoff extract signoff/readout_column.toml readout_cell --to
# build/study/bias/extracted` writes the cell's RC netlist. Mk is added to it
# as a schematic device on the cell's top-level nets, without parasitics of
# its own.
EXTRACTED = Path(__file__).resolve().parent.parent.parent / "build" / "study" / "bias" / "extracted"


def extracted_netlist(folder, compensated, source=EXTRACTED / "readout_cell.spice", mim=None):
    if not source.is_file():
        raise SystemExit(f"{source} not found: run signoff extract first")
    cell = netlist.Subckt(source.read_text(), "readout_cell")
    # ngspice passes the m of an instance of this cell on only to the devices
    # that carry an m of their own, and Magic writes none. Without m=1 an
    # m = 15 instance would get 15 times the wiring R and C around single
    # transistors.
    for card in cell.cards:
        if card.name[0].upper() == "X" and not any(" m=" in f" {line} " for line in card.lines):
            card.lines[-1] += " m=1"
    nets = {node for card in cell.cards for node in card.nodes}
    missing = [net for net in ("busy_b", "vbias_dead", "vss") if net not in nets]
    if missing:
        raise SystemExit(f"{source}: no net {', '.join(missing)}")
    name = "readout_cell_extracted"
    if mim is not None:
        mims = [card for card in cell.cards if card.model.lower() == "sky130_fd_pr__cap_mim_m3_1"]
        if len(mims) != 1:
            raise SystemExit(f"{source}: {len(mims)} timing MiMs")
        cell.set(mims[0].name, w=mim, l=mim)
        name += f"_mim{mim:g}"
    if compensated:
        cell.cards.append(netlist.Card(["XMk busy_b vbias_dead busy_b vss sky130_fd_pr__nfet_01v8_lvt w=2 l=2 m=1"]))
        name += "_k2x2"
    folder.mkdir(parents=True, exist_ok=True)
    path = folder / f"{name}.spice"
    path.write_text(cell.text())
    return path


def extracted(files, corners, folder):
    """extracted cell: ideal bias and drawn mirror with the drawn cell, drawn bias cells with the cell plus Mk"""
    plain = extracted_netlist(folder, False)
    fixed = extracted_netlist(folder, True)
    bias = [files["bias_column"], files["vref_divider"]]
    setups = []
    for corner in corners:
        setups.append(Setup(f"extracted_ideal_{corner.name}", corner, IDEAL,
                            [plain, files["bias_mirror"], files["spad_model"]]))
        setups.append(Setup(f"extracted_shared_{corner.name}", corner, SHARED,
                            [plain, files["bias_mirror"], files["spad_model"]]))
        setups.append(Setup(f"extracted_chosen_{corner.name}", corner, column_block(),
                            [fixed, files["bias_mirror"], files["spad_model"]] + bias))
        setups.append(Setup(f"extracted_chosen_alone_{corner.name}", corner, column_block(),
                            [fixed, files["bias_mirror"], files["spad_model"]] + bias, scenario="alone"))
    return setups


def extracted_pixel(files, corners, folder):
    """pixel bench rows on the extracted cell: drawn mirror, and the cell plus Mk on the drawn bias cells"""
    plain = netlist.Subckt(extracted_netlist(folder, False).read_text(), "readout_cell").text()
    fixed = netlist.Subckt(extracted_netlist(folder, True).read_text(), "readout_cell").text()
    drawn = [files["bias_column"], files["vref_divider"]]
    setups = []
    for corner in corners:
        setups.append(Setup(f"extracted_pixel_drawn_{corner.name}", corner, None, [], scenario="pixel", cell=plain))
        setups.append(Setup(f"extracted_pixel_chosen_{corner.name}", corner, CHOSEN_PIXEL_BIAS, drawn,
                            scenario="pixel", cell=fixed))
    return setups


MIRROR = EXTRACTED.parent / "extracted_mirror"


def extracted_mirror(files, corners, folder):
    """pixel bench on the extracted cell and the extracted bias_mirror, as the sign-off run has them"""
    source = MIRROR / "bias_mirror.spice"
    if not source.is_file():
        raise SystemExit(f"{source} not found: run signoff extract for bias_mirror first")
    plain = netlist.Subckt(extracted_netlist(folder, False).read_text(), "readout_cell").text()
    mirror = netlist.Subckt(source.read_text(), "bias_mirror").text()
    return [Setup(f"extracted_mirror_{corner.name}", corner, None, [], scenario="pixel", cell=plain, mirror=mirror,
                  measures=["meas tran vbias_at_event find v(vbias_dead) at=99n"], figures=("vbias_at_event",))
            for corner in corners if corner.name in ("tt", "ff_hot")]


# The MiM side that brings the extracted cell with Mk back between the limits
# on the kick-free bias. Its own parasitics are those of the drawn 6.2 um MiM.
RECENTRED = 5.85


def recentred(files, corners, folder):
    """extracted cell with Mk and the timing MiM at 5.85 um, drawn bias cells, all fire and pixel bench"""
    path = extracted_netlist(folder, True, mim=RECENTRED)
    cell = netlist.Subckt(path.read_text(), "readout_cell").text()
    bias = [files["bias_column"], files["vref_divider"]]
    setups = []
    for corner in corners:
        setups.append(Setup(f"recentred_{corner.name}", corner, column_block(),
                            [path, files["bias_mirror"], files["spad_model"]] + bias))
    for corner in corners:
        setups.append(Setup(f"recentred_pixel_{corner.name}", corner, CHOSEN_PIXEL_BIAS, bias, scenario="pixel",
                            cell=cell))
    return setups


EXPERIMENTS["extracted"] = extracted
EXPERIMENTS["recentred"] = recentred
EXPERIMENTS["extracted_mirror"] = extracted_mirror
EXPERIMENTS["extracted_pixel"] = extracted_pixel
