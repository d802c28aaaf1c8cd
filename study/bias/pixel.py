import re

from bench import END_MARK, models

FIGURES = ("event_to_hit_ns", "dead_time_ns", "idle_current_ua", "reset_clears_hit", "event_in_reset_ignored",
           "anode_drop_mv", "set_pulse_ns", "second_event_ignored", "afterpulse_dead_time_ns")
DRAWN_BIAS = "xbias ibias_dead vbias_dead vref_dead vdd 0 bias_mirror"


class PixelError(Exception):
    pass


def replace_subckt(text, name, body):
    pattern = re.compile(rf"^\.subckt {name} .*?^\.ends\n", re.MULTILINE | re.DOTALL)
    if len(pattern.findall(text)) != 1:
        raise PixelError(f"pixel netlist: subckt {name} not found exactly once")
    return pattern.sub(lambda _: body.rstrip("\n") + "\n", text)


def deck(text, corner, cell=None, bias=None, includes=(), mirror=None, measures=()):
    """The pixel bench netlist at a corner, with another readout_cell or
    bias_mirror subckt, another bias block in place of the drawn bias_mirror
    instance, and more measures at the end of the first pass."""
    base = models()
    library = re.compile(r"^\.lib \S+ tt\n\.param vdd = 1\.2\n", re.MULTILINE)
    if len(library.findall(text)) != 1:
        raise PixelError("pixel netlist: the .lib and vdd lines of a plain run not found")
    lines = [
        ".param MC_MM_SWITCH=0 MC_PR_SWITCH=0 corner_factor=1 process_mc_factor=1 mismatch_factor=1",
        f".include {base}/parameters_fet_{corner.process}.spice",
        f".include {base}/parameters_res_{corner.res}.spice",
        f".include {base}/parameters_cap_{corner.cap}.spice",
        f".include {base}/models_global.spice",
        f".include {base}/models_fet.spice",
        f".include {base}/models_resistors.spice",
        f".include {base}/models_capacitors.spice",
    ] + [f".include {path}" for path in includes] + [
        f".param vdd = {corner.vdd}",
        f".temp {corner.temp:g}",
    ]
    text = library.sub(lambda _: "\n".join(lines) + "\n", text)
    if cell is not None:
        text = replace_subckt(text, "readout_cell", cell)
    if mirror is not None:
        text = replace_subckt(text, "bias_mirror", mirror)
    if measures:
        anchor = "print event_to_hit_ns\n"
        if text.count(anchor) != 1:
            raise PixelError("pixel netlist: the first print of pass A not found exactly once")
        text = text.replace(anchor, "\n".join(measures) + "\n" + anchor)
    if bias is not None:
        if text.count(DRAWN_BIAS + "\n") != 1:
            raise PixelError("pixel netlist: the bias_mirror instance not found exactly once")
        text = text.replace(DRAWN_BIAS + "\n", bias.rstrip("\n") + "\n")
    closing = text.rfind("\n.endc")
    if closing < 0:
        raise PixelError("pixel netlist: no .endc")
    return text[:closing] + f"\necho {END_MARK}" + text[closing:]
