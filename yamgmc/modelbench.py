# ----------------------------------------------------------------------------
# modelbench.py  gm_unit fit and model filter against the transistors
# ----------------------------------------------------------------------------
import os
import re
import resource
import subprocess
import sys
from pathlib import Path

import numpy as np

from . import fit, measure
from .raw import RawError, read

ROOT = Path(__file__).resolve().parent.parent
PHASE_FREQ = 5e6
LOW_FREQ = 100e3
VC_STEP = 0.025
VC_SPAN = 6
TRANSFER_SPAN = 0.3
OCM_SPAN = 0.15
ICM_LIST = "-0.01 0 0.01"
TONES = (1.0e6, 1.2e6)
TONE_SETTLE = 10e-6
TONE_WINDOW = 40e-6
EDGE_TO_RIPPLE = 1.2349

GM_CORE_PORTS = ["inp", "inn", "outp", "outn", "vcb", "vcm", "bn", "bp", "bl", "bc", "vdd", "vss"]
UNIT_PORTS = ["inp", "inn", "outp", "outn", "vcb", "vcm", "vss"]


class BenchError(Exception):
    """A simulation of the model bench that failed or left no figure."""


# ============================================================================
# Decks
# ============================================================================

TRANSISTOR_DECK = """yamgmc transistor filter at its tuned Vc
.include {header}
.include {netlist}
.include {root}/benches/testbench.inc

vsp  sp  incm  dc 0  ac 0.5
vsn  sn  incm  dc 0  ac 0.5 180

.include {root}/benches/vcsearch.inc

.control
set num_threads=1
ac dec 100 10k 200meg
write transistor_ac.raw v(outp) v(outn) v(sp) v(sn)
.endc
.end
"""

# Inputs through 1 kOhm and read at the pins. Unit a has its outputs shorted, so the
# short carries one side's current. Unit b has its outputs driven p to n.
BLOCK_DECK = """gm_core block benches for the gm_unit fit
.include {header}
.include {netlist}

.param vcm=0.875

vsupply  vdd     0      {{vdd}}
vground  vss     0      0
vref     vcmsrc  0      {{vcm}}
rref     vcmsrc  vcm    1k
iiref    vdd     iref   10u
riref    vdd     iref   20meg
vvcb     vcb     0      {vc}
rivc     ivc     vss    60k
xbias    iref    vcm    vcb  bn  bp  bl  bc  ivc  vdd  vss  bias

* forward and input admittance, transfer, common mode
vicm     icm     vcm    dc 0
vip      ipsrc   icm    dc 0  ac 0.5
ein      insrc   icm    ipsrc  icm  -1
rip      ipsrc   inp    1k
rin      insrc   inn    1k
xfwd     inp     inn    outp   outn   vcb  vcm  bn  bp  bl  bc  vdd  vss  gm_core
vshort   outp    outn   dc 0

* output admittance
vrp      rinp    vcm    dc 0
vrn      rinn    vcm    dc 0
vod      routp   routn  dc 0  ac 1
xrev     rinp    rinn   routp  routn  vcb  vcm  bn  bp  bl  bc  vdd  vss  gm_core

.control
set num_threads=1
set wr_singlescale
set appendwrite

* gm(Vc) and pin admittances
foreach vset {vc_list}
  alter vvcb dc = $vset
  op
  ac lin 1 {low} {low}
  let vnow = $vset
  let vd = v(inp) - v(inn)
  let yfwd = 2 * i(vshort) / vd
  let col_vcb = unitvec(1) * vnow
  let re_fwd = real(yfwd)
  let im_fwd = imag(yfwd)
  wrdata gm_low.txt col_vcb re_fwd im_fwd
  ac lin 1 {high} {high}
  let vnow = $vset
  let vd = v(inp) - v(inn)
  let yfwd = 2 * i(vshort) / vd
  let yin = 2 * (v(ipsrc) - v(inp)) / 1k / vd
  let yout = -2 * i(vod)
  let col_vcb = unitvec(1) * vnow
  let re_fwd = real(yfwd)
  let im_fwd = imag(yfwd)
  let re_in = real(yin)
  let im_in = imag(yin)
  let re_out = real(yout)
  let im_out = imag(yout)
  wrdata gm_high.txt col_vcb re_fwd im_fwd re_in im_in re_out im_out
end

* Input common mode at the tuned Vc
alter vvcb dc = {vc}
foreach shift {icm_list}
  alter vicm dc = $shift
  op
  let ocm_now = v(outp) - v(vcm)
  set ocm_value = "$&ocm_now"
  ac lin 1 {high} {high}
  let vnow = $shift
  let vd = v(inp) - v(inn)
  let yfwd = 2 * i(vshort) / vd
  let col_icm = unitvec(1) * vnow
  let col_ocm = unitvec(1) * $ocm_value
  let gm_mag = mag(yfwd)
  wrdata common.txt col_icm col_ocm gm_mag
end
alter vicm dc = 0

* Large-signal transfer at the tuned Vc
dc vip {half_low} {half_high} {half_step}
let vd = v(inp) - v(inn)
let side = i(vshort)
let ocm = v(outp) - v(vcm)
wrdata transfer.txt vd side ocm
.endc
.end
"""

MODEL_HEAD = """{title}
.include {header}
.include {netlist}
.include {testbench}

.control
pre_osdi {osdi}
.endc
"""

MODEL_AC = """
vsp  sp  incm  dc 0  ac 0.5
vsn  sn  incm  dc 0  ac 0.5 180

.control
set num_threads=1
alter vvc dc = {vc}
op
let cm_worst = abs((v(xdut.n1p) + v(xdut.n1n)) / 2 - v(vcm))
let cm2 = abs((v(xdut.n2p) + v(xdut.n2n)) / 2 - v(vcm))
let cm3 = abs((v(outp) + v(outn)) / 2 - v(vcm))
if cm2 > cm_worst
  let cm_worst = cm2
end
if cm3 > cm_worst
  let cm_worst = cm3
end
print cm_worst
ac dec 100 10k 200meg
write model_ac.raw v(outp) v(outn) v(sp) v(sn)
.endc
.end
"""

MODEL_SEARCH = """
vsp  sp  incm  dc 0  ac 0.5
vsn  sn  incm  dc 0  ac 0.5 180

.include {root}/benches/vcsearch.inc
.end
"""

MODEL_TWOTONE = """
.option reltol=1e-4

* Two tones, 100 mV peak differential each
vsp1  sp   sp2     dc 0  sin(0 0.05 {f1})
vsp2  sp2  vcmsrc  dc 0  sin(0 0.05 {f2})
vsn1  sn   sn2     dc 0  sin(0 -0.05 {f1})
vsn2  sn2  vcmsrc  dc 0  sin(0 -0.05 {f2})

.save v(outp) v(outn)

.control
set num_threads=1
alter vvc dc = {vc}
tran 2n {stop} 0 2n
write model_twotone.raw v(outp) v(outn)
.endc
.end
"""


# ============================================================================
# Model top and testbench
# ============================================================================

def model_top(text, model_name):
    """The filter top with every gm_core replaced by a gm_unit instance of model_name.

    The parameters, capacitors, banks and code of the top are kept as they are. The Vc
    buffer and the bias block are left out, so the units' vcb is the top's vc, and iref
    ends on a resistor.
    """
    lines, inside, units, dropped = [], False, 0, []
    for line in text.splitlines():
        words = line.split()
        if words[:2] == [".subckt", "yamgmc"]:
            inside = True
            lines.append(line.replace("yamgmc", "yamgmc_model", 1))
            continue
        if words[:1] == [".ends"] and inside:
            lines.append("* bias input, which the model does not use")
            lines.append("riref_model iref vss 50k")
            lines.append(".ends yamgmc_model")
            inside = False
            continue
        if inside and words and words[-1] == "gm_core":
            if len(words) != len(GM_CORE_PORTS) + 2:
                raise BenchError(f"a gm_core instance without {len(GM_CORE_PORTS)} ports: {line}")
            nets = dict(zip(GM_CORE_PORTS, words[1:-1]))
            # vcbi equals vc while the input common mode sits at vcm, as in every
            # run of the model filter, so the input units take vc as well.
            if nets["vcb"] not in ("vcb", "vcbi"):
                raise BenchError(f"a gm_core instance off the vcb and vcbi lines: {line}")
            nets["vcb"] = "vc"
            lines.append(" ".join(["n" + words[0][1:]] + [nets[port] for port in UNIT_PORTS] + [model_name]))
            units += 1
            continue
        if inside and words and words[-1] in ("bias", "vcbuf", "vcbufi"):
            dropped.append(words[-1])
            continue
        lines.append(line)
    if units != 8:
        raise BenchError(f"the filter top holds {units} gm_core instances, not 8")
    if "vcbuf" not in dropped or "bias" not in dropped:
        raise BenchError("the filter top has no vcbuf or no bias instance to take out")
    return "\n".join(lines) + "\n"


def model_testbench(text, top_path):
    """benches/testbench.inc with the model top in place of the filter."""
    include = re.compile(r"^\.include\s+\S*yamgmc\.spice\s*$", re.M)
    dut = re.compile(r"^(xdut\s.*\s)yamgmc\s*$", re.M)
    if len(include.findall(text)) != 1 or len(dut.findall(text)) != 1:
        raise BenchError("testbench.inc has no single include of the top and no single xdut line")
    text = include.sub(f".include {top_path}", text)

    # The transistors' guesses name nodes inside the units, which the model top
    # lacks and which ngspice then refuses, so its ladder nodes start at vcm.
    guesses = re.compile(r"^\.include\s+\S*nodeset\.inc\s*$", re.M)
    if len(guesses.findall(text)) != 1:
        raise BenchError("testbench.inc has no single include of nodeset.inc")
    ladder = " ".join(f"v(xdut.{node})={{vcm}}" for node in ("n1p", "n1n", "n2p", "n2n")) + \
        " v(outp)={vcm} v(outn)={vcm}"
    text = guesses.sub(f".nodeset {ladder}", text)
    return dut.sub(r"\1yamgmc_model", text)


def model_card(name, parameters):
    lines = [f".model {name} gm_unit"]
    for key, value in parameters.items():
        lines.append(f"+ {key:<6} = {value:.9g}")
    return "\n".join(lines) + "\n"


# ============================================================================
# Simulation
# ============================================================================

def simulate(folder, name, text):
    """Runs one deck in folder, keeping its log; fails on any ngspice error."""
    deck = folder / f"{name}.sp"
    deck.write_text(text)
    with open(folder / f"{name}.log", "w") as log:
        done = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, stdout=log, stderr=subprocess.STDOUT)
    output = (folder / f"{name}.log").read_text(errors="replace")
    if done.returncode != 0:
        raise BenchError(f"{name}: ngspice exited with {done.returncode}, see {folder / (name + '.log')}")
    for line in output.splitlines():
        if re.match(r"^\s*error", line, re.I) or "simulation interrupted" in line.lower():
            raise BenchError(f"{name}: {line.strip()}, see {folder / (name + '.log')}")
    return output


def printed(output, name, deck):
    found = re.findall(rf"^{name}\s*=\s*([-+0-9.eE]+)\s*$", output, re.M)
    if not found:
        raise BenchError(f"{deck}: no value of {name} was printed")
    return float(found[-1])


def ac_edge(raw):
    data = read(raw, ["v(outp)", "v(outn)", "v(sp)", "v(sn)"])
    response = (data["v(outp)"] - data["v(outn)"]) / (data["v(sp)"] - data["v(sn)"])
    edge = measure.edge(data["axis"], response)
    return edge, measure.ripple(data["axis"], response, edge / EDGE_TO_RIPPLE)


# ============================================================================
# Fit
# ============================================================================

def fit_unit(folder, vc, vcm):
    """gm_unit parameters and the figures of record from the block-bench tables."""
    low = fit.read_table(folder / "gm_low.txt", 4)
    high = fit.read_table(folder / "gm_high.txt", 8)
    if len(low) != len(high) or not np.allclose(low[:, 1], high[:, 1]):
        raise fit.FitError("the 100 kHz and 5 MHz tables do not hold the same vcb points")
    vcb = high[:, 1]
    forward_low = low[:, 2] + 1j * low[:, 3]
    forward_high = high[:, 2] + 1j * high[:, 3]
    inputs = high[:, 4] + 1j * high[:, 5]
    outputs = high[:, 6] + 1j * high[:, 7]
    tuned = int(np.argmin(np.abs(vcb - vc)))
    if abs(vcb[tuned] - vc) > 1e-6:
        raise fit.FitError(f"the sweep holds no point at the tuned vc {vc:g} V")

    coefficients = fit.gm_polynomial(vcb, np.abs(forward_high), vc)
    tlag, tlead, phase = fit.excess_phase(forward_high[tuned], forward_low[tuned], PHASE_FREQ)
    gin, cin = fit.pin(inputs[tuned], PHASE_FREQ)
    go, cout = fit.pin(outputs[tuned], PHASE_FREQ)
    keq, vteq = fit.composite_law(vcb, np.abs(forward_high), vcm)

    table = fit.read_table(folder / "common.txt", 4)
    common = fit.common_mode(table[:, 1], table[:, 2], table[:, 3], coefficients[1])

    table = fit.read_table(folder / "transfer.txt", 4)
    large = fit.transfer(table[:, 1], table[:, 2])
    ocm2 = fit.common_mode_square(table[:, 1], table[:, 3], OCM_SPAN)

    parameters = {"vc0": vc}
    parameters.update({f"gm{k}": float(value) for k, value in enumerate(coefficients)})
    parameters.update({"g3": large["g3"], "vos": large["vos"], "tlag": tlag, "tlead": tlead,
                       "go": go, "cout": cout, "gin": gin, "cin": cin,
                       "kcm": common["kcm"], "ocm0": common["ocm0"], "acm": common["acm"], "ocm2": ocm2})
    record = {"gm_us": coefficients[0] * 1e6, "gm_low_us": abs(forward_low[tuned]) * 1e6,
              "gm_dc_us": large["gm"] * 1e6, "g3_ua_v3": large["g3"] * 1e6, "vos_uv": large["vos"] * 1e6,
              "phase_deg": phase, "go_us": go * 1e6, "cout_ff": cout * 1e15, "gin_us": gin * 1e6,
              "cin_ff": cin * 1e15, "keq_us_v": keq * 1e6, "vteq_v": vteq,
              "kcm": common["kcm"], "ocm0_mv": common["ocm0"] * 1e3, "acm": common["acm"], "ocm2": ocm2}
    return parameters, record


# ============================================================================
# Bench
# ============================================================================

def environment():
    values = {}
    for key in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR"):
        if not os.environ.get(key):
            raise BenchError(f"{key} is not set, so the bench does not know its corner and cells")
        values[key] = Path(os.environ[key]).resolve()
    for key in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST"):
        if not values[key].is_file():
            raise BenchError(f"{key} names no file: {values[key]}")
    return values


def run(osdi, vcm=0.875):
    env = environment()
    folder, header, netlist = env["SIGNOFF_DIR"], env["SIGNOFF_HEADER"], env["SIGNOFF_NETLIST"]
    osdi = Path(osdi).resolve()
    if not osdi.is_file():
        raise BenchError(f"no compiled model {osdi} (make model)")
    vdd = os.environ.get("SIGNOFF_VDD", "?")
    figures = {}

    # Transistor filter, its own Vc search
    output = simulate(folder, "transistor", TRANSISTOR_DECK.format(header=header, netlist=netlist, root=ROOT))
    vc = printed(output, "vc_v", "transistor")
    edge, _ = ac_edge(folder / "transistor_ac.raw")
    figures.update({"vc_v": vc, "edge_mhz": edge / 1e6})

    # gm_core block benches at and around the tuned Vc
    vc_list = " ".join(f"{vc + VC_STEP * k:.6f}" for k in range(-VC_SPAN, VC_SPAN + 1))
    half = TRANSFER_SPAN / 2
    simulate(folder, "block", BLOCK_DECK.format(header=header, netlist=netlist, vc=f"{vc:.6f}", vc_list=vc_list,
                                                low=LOW_FREQ, high=PHASE_FREQ, half_low=-half, half_high=half,
                                                half_step=half / 30, icm_list=ICM_LIST))
    parameters, record = fit_unit(folder, vc, vcm)
    figures.update(record)

    # Model filter with the fitted unit
    top = folder / "yamgmc_model.spice"
    top.write_text(model_card("gm_unit_fit", parameters)
                   + model_top((ROOT / "cells" / "yamgmc.spice").read_text(), "gm_unit_fit"))
    testbench = folder / "testbench_model.inc"
    testbench.write_text(model_testbench((ROOT / "benches" / "testbench.inc").read_text(), top)
                         .replace(".include code.sp", f".include {ROOT / 'benches' / 'code.sp'}"))
    head = dict(header=header, netlist=netlist, testbench=testbench, osdi=osdi)

    output = simulate(folder, "model_ac", MODEL_HEAD.format(title="yamgmc model filter at the transistors' Vc", **head)
                      + MODEL_AC.format(vc=f"{vc:.6f}"))
    cm_worst = printed(output, "cm_worst", "model_ac")
    if cm_worst > 0.04:
        raise BenchError(f"model_ac: a node common mode sits {1000 * cm_worst:.1f} mV off vcm")
    model_edge, model_ripple = ac_edge(folder / "model_ac.raw")
    figures.update({"model_edge_mhz": model_edge / 1e6, "model_ripple_db": model_ripple,
                    "edge_error_pct": 100 * abs(model_edge / edge - 1)})

    output = simulate(folder, "model_search", MODEL_HEAD.format(title="yamgmc model filter, own Vc search", **head)
                      + MODEL_SEARCH.format(root=ROOT))
    model_vc = printed(output, "vc_v", "model_search")
    figures.update({"model_vc_v": model_vc, "vc_retune_mv": 1000 * (model_vc - vc)})

    stop = TONE_SETTLE + TONE_WINDOW
    simulate(folder, "model_twotone", MODEL_HEAD.format(title="yamgmc model filter, two tones", **head)
             + MODEL_TWOTONE.format(f1=TONES[0], f2=TONES[1], stop=stop, vc=f"{vc:.6f}"))
    data = read(folder / "model_twotone.raw", ["v(outp)", "v(outn)"])
    output = data["v(outp)"] - data["v(outn)"]
    figures["sfdr_db"] = measure.sfdr(data["axis"], output, TONES[0], TONES[1], TONE_SETTLE, stop)
    figures["model_im3_dbc"] = measure.im3(data["axis"], output, TONES[0], TONES[1], TONE_SETTLE, stop)

    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    figures["cpu_s"] = usage.ru_utime + usage.ru_stime
    (folder / "gm_unit.params").write_text(model_card("gm_unit_fit", parameters) + f"* vdd {vdd}\n")
    return figures


def main(args):
    try:
        figures = run(args.osdi)
    except (BenchError, RawError, measure.MeasureError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0
