"""The model's own wiring of the drawn core, the bias and the tank's loads."""

import os

# Ports of each block, as in cells/satlo.spice. The model wires them itself so
# that a step source can sit in series with one core pin and the inductor can
# give way to a drive source.
WIRE_LOADS = {
    "tankp": "10f", "tankn": "10f", "vtail": "20f", "vgn": "10f", "vbank": "10f",
    "vbank_lo": "10f", "bias_ok": "5f", "ready_int": "5f", "pd_int": "10f",
    "settle": "10f", "ib_det": "5f", "hold": "3f", "ref": "3f",
}
TANK_WIRING_OHM = 0.25
COIL_HENRY = 2.0e-9
COIL_SERIES_OHM = 2 * 1.54
COIL_END_FARAD = 40e-15


def header():
    """Corner models and the signed-off netlists, from the command bench's environment."""
    try:
        return (f".include {os.environ['SIGNOFF_HEADER']}\n"
                f".include {os.environ['SIGNOFF_NETLIST']}\n")
    except KeyError as error:
        raise RuntimeError(f"{error.args[0]} is not set; run the model through signoff") from error


def code_bits(code):
    return [(code >> bit) & 1 for bit in range(3)]


def macro(code, vtune, drive=None, loads=True, steps=None):
    """Harness and wiring of core, bias, buffer and detector, awake.

    vtune: a level in volts, or a source value such as "pwl(...)".
    drive: None keeps the inductor; otherwise a source line between the tank
    ports (its nodes are tankp and tankn) replaces the inductor and its wiring.
    steps: source values for VSTEP_VGN and VSTEP_VTAIL, which sit in series
    with the core's VGN and VTAIL pins and are 0 V unless given. READY_INT is
    held high through 1 kOhm, as the comparator holds it once awake, so the
    wake branch stays off.
    """
    steps = dict(steps or {})
    lines = ["* supply, reference and controls",
             "VDDM vdd 0 {vdd}",
             "IREF0 nref 0 100u",
             "XMR1 nref nref vdd vdd sky130_fd_pr__pfet_01v8 w=20 l=1 nf=4 ad=2.9 as=4.35 pd=12.9 ps=19.35",
             "XMR2 irefm nref vdd vdd sky130_fd_pr__pfet_01v8 w=20 l=1 nf=4 ad=2.9 as=4.35 pd=12.9 ps=19.35",
             "VIREF irefm iref 0",
             "VPD pds 0 0",
             "RPD pds pd 1k",
             "VRDY rdys 0 {vdd}",
             "RRDY rdys ready_int 1k"]
    for bit, level in enumerate(code_bits(code)):
        lines.append(f"VB{bit} b{bit}s 0 {{vdd*{level}}}")
        lines.append(f"RB{bit} b{bit}s b{bit} 1k")
    # A small source impedance settles a VTUNE step in a few ns, so one run can
    # visit several VTUNE points. Its noise belongs to the PLL and is left out.
    lines += ["* VTUNE through a noiseless source impedance",
              f"VVT vts 0 {vtune}",
              "RVT vts vtune 1k noisy=0",
              "CVT vtune 0 1p",
              "* tank"]
    if drive is None:
        lines += ["xind coilp coiln 0 satlo_ind",
                  f"rwcp coilp tankp {TANK_WIRING_OHM}",
                  f"rwcn coiln tankn {TANK_WIRING_OHM}"]
    else:
        lines.append(drive)
    lines += ["xcore tankp tankn vtune b0 b1 b2 vtail_core vgn_core vbank vbank_lo settle vdd 0 satlo_core",
              f"VSTEP_VGN vgn_core vgn {steps.pop('VSTEP_VGN', 0)}",
              f"VSTEP_VTAIL vtail_core vtail {steps.pop('VSTEP_VTAIL', 0)}",
              "xbias iref pd ready_int vtail vgn vbank vbank_lo bias_ok pd_int settle ib_det ib_cmp vdd 0 satlo_bias",
              "* comparator's bias input"
              if loads else "* output stages left out",
              ]
    if loads:
        lines += ["xmcmpload ib_cmp ib_cmp 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58",
                  "xbuf tankp tankn outp outn pd vdd 0 satlo_buffer",
                  "xdet tankp tankn pd_int ib_det hold ref vdd 0 satlo_detector",
                  "COUTP outp 0 20f",
                  "COUTN outn 0 20f"]
    else:
        lines += ["xmcmpload ib_cmp ib_cmp 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58",
                  "xmdetload ib_det ib_det 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58"]
    lines.append("* estimated wire loads of cells/satlo.spice")
    for node, value in WIRE_LOADS.items():
        if not loads and node in ("hold", "ref"):
            continue
        lines.append(f"cw{node} {node} 0 {value}")
    if steps:
        raise ValueError(f"unknown step sources {sorted(steps)}")
    # Start as a wake ends, with the reset released and ramp1 still low, so that
    # the boost holds VGN while the growing swing moves the tank's common mode,
    # which the gate caps would otherwise push into the VGN filter.
    lines += ["* start awake, with the VGN boost on",
              ".ic v(pd_int)=0 v(xbias.ramp1)=0 v(xbias.ramp2)={vdd}"]
    return "\n".join(lines) + "\n"


# PD_INT and its timer ramps also balance at a mid-rail DC point, which a
# .nodeset guess alone does not avoid (ff, 1.62 V, -40 C). The .noise runs
# therefore solve their operating point with sources at the awake levels, and
# the point counts as the circuit's own only where those sources carry no current.
HOLDS = (("VHOLD_PD", "pd_int", "0"), ("VHOLD_RAMP1", "xbias.ramp1", "{vdd}"),
         ("VHOLD_RAMP2", "xbias.ramp2", "{vdd}"))


def awake_hold():
    """Sources that hold the released reset and its ramps at their awake levels."""
    return "* hold the released reset\n" + "".join(f"{name} {node} 0 {level}\n" for name, node, level in HOLDS)


def awake_report():
    """Control lines that solve the held operating point and print it for the awake check."""
    lines = ["op", "let op_pd_int = v(pd_int)", "let op_settle = v(settle)"]
    names = []
    for name, _, _ in HOLDS:
        lines.append(f"let hold_{name.lower()} = abs(i({name.lower()}))")
        names.append(f"$&hold_{name.lower()}")
    lines += ['echo "op_pd_int $&op_pd_int op_settle $&op_settle"',
              f'echo "op_hold {" ".join(names)}"']
    return lines


def core_devices(netlist_text):
    """(fields, lower-case terminal nodes, lower-case model) of each device instance of satlo_core."""
    inside = False
    for line in netlist_text.splitlines():
        fields = line.split()
        if not fields:
            continue
        if fields[0].lower() == ".subckt":
            inside = fields[1].lower() == "satlo_core"
            continue
        if inside and fields[0].lower().startswith("x") and len(fields) >= 6:
            yield fields, [field.lower() for field in fields[1:5]], fields[5].lower()
