"""The logic (cieda_ctrl) in an ngspice deck: the bit order of its d_cosim vectors, and the lines
that place it between bridges.

rtl/cieda_ctrl_cosim.sv wraps cieda_ctrl with one input vector and one output vector for d_cosim
(simulation "ivlng", which runs the compiled build/rtl/cieda_ctrl_cosim.vvp in Icarus). INPUTS and
OUTPUTS below name the bits of those vectors in d_cosim's node order: node k of the instance's input
list is INPUTS[k]; the same order is written in the wrapper's header. Keep the two in step.

In a deck the logic reads its analog-side inputs through adc_bridge, with one threshold at vdd/2
(in_low = in_high): adc_bridge gives UNKNOWN between in_low and in_high, and in Verilog both 0 -> x
and x -> 1 are rising edges, so a band between them would clock the logic twice on each clk_l
edge. Its outputs leave through dac_bridge (0 / vdd, 20 ps edges), each output net with its one
wire load. Every XSPICE delay is set: adc_bridge 1 ps, d_cosim's output delay t_cq (the flops'
clock-to-output time), dac_bridge 20 ps edges. The configuration registers are constants
(d_pullup / d_pulldown) unless a deck bridges them from analog nodes.

Outputs are unknown (dac_bridge's out_undef, vdd/2) until the reset acts: hold rst_n low from
time 0 (benches/cosim_smoke.py does; its outputs were known d_cosim's delay after time 0).
"""

from pathlib import Path

from cieda.spice import ROOT

# d_cosim input vector, node order (rtl/cieda_ctrl_cosim.sv, ins[0:21])
INPUTS = [
    "clk_l", "rst_n", "ref_ok", "early", "win_ok", "vhi", "vlo", "vih", "vil",
    "cfg_mode[1]", "cfg_mode[0]",
    "cfg_band[2]", "cfg_band[1]", "cfg_band[0]",
    "cfg_icp[1]", "cfg_icp[0]",
    "cfg_lockcnt[5]", "cfg_lockcnt[4]", "cfg_lockcnt[3]", "cfg_lockcnt[2]", "cfg_lockcnt[1]", "cfg_lockcnt[0]",
]

# d_cosim output vector, node order (rtl/cieda_ctrl_cosim.sv, outs[0:14])
OUTPUTS = [
    "vctl_rst", "coarse_en", "fine_en", "arm",
    "band[2]", "band[1]", "band[0]",
    "icp[1]", "icp[0]",
    "locked", "lol", "cal_fail",
    "state[2]", "state[1]", "state[0]",
]

# configuration registers: width and the register bank's reset value (rtl/cieda_ctrl.sv's header)
CONFIG = {"cfg_mode": (2, 0), "cfg_band": (3, 3), "cfg_icp": (2, 1), "cfg_lockcnt": (6, 32)}

MODES = {"auto": 0, "manual": 1, "hold": 2}

# analog node of each signal by default: the names of cieda_top's ports (band and pump code as
# b2 b1 b0 and i1 i0); status outputs keep their own names (state as state2 state1 state0)
DEFAULT_NODES = {name: name for name in INPUTS[:9] + OUTPUTS if "[" not in name}
DEFAULT_NODES.update({f"band[{k}]": f"b{k}" for k in range(3)})
DEFAULT_NODES.update({f"icp[{k}]": f"i{k}" for k in range(2)})
DEFAULT_NODES.update({f"state[{k}]": f"state{k}" for k in range(3)})

VVP = ROOT / "build" / "rtl" / "cieda_ctrl_cosim.vvp"


def code_rails(code):
    """(i1, i0): the rails that tie cpump's code inputs to a fixed pump code in a block deck."""
    return ("vdd" if code & 2 else "0"), ("vdd" if code & 1 else "0")


def _bits(vector):
    width, _ = CONFIG[vector]
    return [f"{vector}[{k}]" for k in reversed(range(width))]


def _spice_value(value):
    """A number as it stands, an expression (a string) in braces."""
    if isinstance(value, bool):
        raise ValueError(f"{value!r} is not a voltage")
    if isinstance(value, (int, float)):
        return f"{value:g}"
    text = str(value).strip()
    if not text:
        raise ValueError("an empty voltage")
    return text if text.startswith("{") else "{" + text + "}"


def cosim_lines(vdd, nodes=None, cfg=None, vvp=VVP, name="ctl", t_cq="30p", vss="0", wire_load="{cwire}", digital=()):
    """SPICE lines (a list of strings) that instantiate the logic between its bridges.

    vdd       the supply: a number in volts, or an expression such as "vdd" (the header's .param)
    nodes     {signal: node}: analog nodes that differ from DEFAULT_NODES; a signal is a name of
              INPUTS or OUTPUTS ("band[2]", "cfg_mode[1]")
    cfg       {register: value}: "cfg_mode" (an int or a MODES name), "cfg_band", "cfg_icp",
              "cfg_lockcnt" as constants; a register left out keeps its reset value; a register
              given as None is read from analog nodes, which nodes must then name bit by bit
    vvp       the compiled wrapper (make logic)
    name      prefix of every instance, model and digital node, so that two copies can coexist
    t_cq      d_cosim's output delay (the flops' clock-to-output time)
    vss       the ground node of the wire loads
    wire_load value of the one wire load on each output net, or None for none
    digital   signals whose nodes are XSPICE digital nodes already (the model's ports): they
              connect to d_cosim directly, with no bridge and no wire load
    """
    vvp = Path(vvp)
    if not vvp.is_file():
        raise FileNotFoundError(f"{vvp} does not exist: run make logic first")
    if not name.isidentifier():
        raise ValueError(f"instance prefix {name!r} is not a plain name")
    known = set(INPUTS) | set(OUTPUTS)
    nodes = dict(nodes or {})
    unknown = sorted(set(nodes) - known)
    if unknown:
        raise ValueError(f"no such logic signal: {', '.join(unknown)}")
    cfg = dict(cfg or {})
    unknown = sorted(set(cfg) - set(CONFIG))
    if unknown:
        raise ValueError(f"no such configuration register: {', '.join(unknown)}")

    node = {**DEFAULT_NODES, **nodes}
    digital_nodes = set(digital)
    unknown = sorted(digital_nodes - known)
    if unknown:
        raise ValueError(f"no such logic signal: {', '.join(unknown)}")
    supply = _spice_value(vdd)
    half = "{(" + supply.strip("{}") + ")/2}"

    # digital node of each input bit: from an analog node through adc_bridge, or a constant
    bridged, digital = [], {bit: node[bit] for bit in INPUTS if bit in digital_nodes}
    for register, (width, reset) in CONFIG.items():
        value = cfg.get(register, reset)
        if value is None:
            missing = [bit for bit in _bits(register) if bit not in node]
            if missing:
                raise ValueError(f"{register} is read from nodes, but nodes names none for {', '.join(missing)}")
            continue
        if isinstance(value, str):
            if register != "cfg_mode" or value not in MODES:
                raise ValueError(f"{register} = {value!r}: give an integer" + (f" or one of {', '.join(MODES)}" if register == "cfg_mode" else ""))
            value = MODES[value]
        if isinstance(value, bool) or not isinstance(value, int) or not 0 <= value < 2**width:
            raise ValueError(f"{register} = {value!r} does not fit {width} bits")
        for k, bit in enumerate(_bits(register)):
            digital[bit] = f"{name}_one" if (value >> (width - 1 - k)) & 1 else f"{name}_zero"
    for bit in INPUTS:
        if bit not in digital:
            if bit not in node:
                raise ValueError(f"input {bit} has no node")
            bridged.append(bit)
            digital[bit] = f"{name}_d_{bit.replace('[', '').replace(']', '')}"
    d_out = [node[bit] if bit in digital_nodes else f"{name}_q_{bit.replace('[', '').replace(']', '')}" for bit in OUTPUTS]
    dac_out = [bit for bit in OUTPUTS if bit not in digital_nodes]

    lines = [
        f"* cieda_ctrl through d_cosim (Icarus): analog -> adc_bridge -> d_cosim -> dac_bridge -> analog",
        f"* input order: {' '.join(INPUTS)}",
        f"* output order: {' '.join(OUTPUTS)}",
        f".model {name}_adc adc_bridge in_low={half} in_high={half} rise_delay=1p fall_delay=1p",
        f".model {name}_dac dac_bridge out_low=0 out_high={supply} out_undef={half} t_rise=20p t_fall=20p",
        f".model {name}_cosim d_cosim simulation=\"ivlng\" sim_args=[\"{vvp.resolve()}\"] delay={t_cq}",
        f".model {name}_pu d_pullup load=1f",
        f".model {name}_pd d_pulldown load=1f",
        f"a{name}_one {name}_one {name}_pu",
        f"a{name}_zero {name}_zero {name}_pd",
        f"a{name} [{' '.join(digital[bit] for bit in INPUTS)}] [{' '.join(d_out)}] {name}_cosim",
    ]
    if bridged:
        lines.append(f"a{name}_adc [{' '.join(node[bit] for bit in bridged)}] [{' '.join(digital[bit] for bit in bridged)}] {name}_adc")
    if dac_out:
        lines.append(f"a{name}_dac [{' '.join(d_out[OUTPUTS.index(bit)] for bit in dac_out)}] [{' '.join(node[bit] for bit in dac_out)}] {name}_dac")
    if wire_load is not None:
        for bit in dac_out:
            lines.append(f"C{name}_{node[bit]} {node[bit]} {vss} {wire_load}")
    return lines


CTRL = ROOT / "rtl" / "cieda_ctrl.sv"


def search_band(path=CTRL):
    """The band an auto search starts at, read from SearchBand in rtl/cieda_ctrl.sv. A parameter that
    cannot be read raises ValueError."""
    import re

    text = Path(path).read_text()
    match = re.search(r"parameter\s+int\s+unsigned\s+SearchBand\s*=\s*(\d+)\s*,", text)
    if not match or not 0 <= int(match[1]) <= 7:
        raise ValueError(f"{path} holds no SearchBand parameter of 0 to 7")
    return int(match[1])


def icp_table(path=CTRL):
    """The logic's pump code of each band, [band 0 .. band 7], read from IcpByBand in rtl/cieda_ctrl.sv
    (written as {code of band 7, ..., code of band 0}, two bits a band): the one table the logic and
    the benches use. A parameter that cannot be read raises ValueError."""
    import re

    text = Path(path).read_text()
    match = re.search(r"parameter\s+logic\s*\[15:0\]\s*IcpByBand\s*=\s*\{([^}]*)\}", text)
    if not match:
        raise ValueError(f"{path} holds no IcpByBand parameter of 16 bits")
    codes = [word.strip() for word in match[1].split(",")]
    if len(codes) != 8 or not all(re.fullmatch(r"2'd[0-3]", code) for code in codes):
        raise ValueError(f"IcpByBand in {path} is not eight 2'dN codes: {match[1]!r}")
    return [int(code[-1]) for code in reversed(codes)]
