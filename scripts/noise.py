#!/usr/bin/env python3
"""Input-referred noise at gain two: .noise of both amplifiers in their phases plus kT/C of the capacitors.

ngspice has no periodic noise analysis and its devices are silent in a transient, so this is an estimate. Each
amplifier is held in the connection of the phase whose noise gets sampled, its output noise is integrated from
1 kHz to 10 GHz (the sampled noise), and the capacitors' kT/C is read from the netlist. Every term is referred to
dSIG at the pixel: through the CDS gain of 31/32, and at gain two through G = 2 of the input step. The auto-zero
term is the .noise of the voltage across both C_AZ at the end of the cycle-1 sampling clock, so it holds the
switches' kT/C and the OTA's own noise, times 1.55 at gain two. The CDS amplifier's term counts twice, once for
the sample at S1 opening and once for the input sampling.

The column line is fed as the pixel feeds it: through the bench pixel's own output resistance at the column
current, found by an operating point and a 1 kHz AC run of the pixel at its reset level, but noiseless, so that
the pixel's noise stays out. The column load's gate is held from S1 opening on, so its noise is frozen for both
samples, except what the column line has not followed yet when S1 opens: that term is the gate's noise with S1
closed, weighted by the part of its transfer to the column line that the column's own pole leaves out."""

import math
import os
import pathlib
import re
import subprocess
import sys

import numpy as np

BOLTZMANN = 1.380649e-23
CDS_GAIN = 31 / 32
RADIX = 2.0
B_RATIO = 1.0
AUTO_ZERO_FACTOR = 1.55  # the auto-zero residual, referred to the input at gain two

# Correlated double sampling and auto-zero take two samples of the amplifier's noise T apart, which removes
# what lies well below 1/(2 pi T). The integration starts there: T = 0.5 us from S1 opening to the input
# sampling for the CDS amplifier, T = 1 us from one auto-zero to the next for the residue OTA.
CDS_CORNER = "318k"
AUTO_ZERO_CORNER = "159k"

SUPPLIES = """
vdd vdd 0 {vdd}
vhv vddhv 0 {vddhv}
vhi hi 0 {vdd}
vlo lo 0 0
"""

REFERENCES = """
vvrp vrp_s 0 dc 0.8 ac 1
vvrn vrn_s 0 0.4
vvcm vcm_s 0 0.6
vvra vrefa_s 0 0.4
vvcal vcal_s 0 0.9
vvrc vrefc_s 0 0.4125
xr_vrp vrp_s vrp 0 rsil w=0.5u l=14.3u b=0
xr_vrn vrn_s vrn 0 rsil w=0.5u l=14.3u b=0
xr_vcm vcm_s vcm 0 rsil w=0.5u l=14.3u b=0
xr_vra vrefa_s vrefa 0 rsil w=0.5u l=14.3u b=0
xr_vcal vcal_s vcal 0 rsil w=0.5u l=14.3u b=0
xr_vrc vrefc_s vrefc 0 rsil w=0.5u l=14.3u b=0
xbias ib_ota ib_cds ib_col vdd vddhv 0 bias
"""


# The CDS and the converter with every switch held in one phase. Nodes that see only capacitors in that phase
# (summing nodes, the CMFB control node) get their operating point through 1 G, which adds nothing above a
# kilohertz. The phases are listed as rst smp az ser tie phx phs t1x pha pa1.
CIRCUIT = """
{column}
vhi_hv hi_hv 0 {{vddhv}}
vlo_hv lo_hv 0 0
xcds pix vrefc {s1} vo ib_cds ib_col vdd vddhv 0 cds
xmdac vo vrefa vcal vrp vrn vcm outp outn ota_inp ota_inn {phases}
+ hi lo lo lo lo lo d_hi d_lo vdd 0 mdac
xota ota_inp ota_inn outp outn vcm ib_ota {phx} {pha} vdd 0 ota
xcompare_hi outp outn lo q_hi q_hi_b vdd 0 strongarm
xcompare_lo outn outp lo q_lo q_lo_b vdd 0 strongarm
rxp xmdac.xp vcm 1g
rxn xmdac.xn vcm 1g
rinn ota_inn outp 1g
rinp ota_inp outn 1g
rsum xcds.sum vrefc 1g
rainn xcds.ainn vrefc 1g
rgate xcds.load_gate xcds.load_filter 1g
bcm cmset 0 v = v(xota.vbref) + (v(outp) + v(outn)) / 2 - v(vcm)
rcm cmset xota.cmctl 1g
* voltage held across both C_AZ when the auto-zero opens
bheld held 0 v = v(ota_inn) - v(xmdac.azp) - v(ota_inp) + v(xmdac.azn)
"""

AMPLIFYING = dict(phases="lo lo lo hi lo lo lo hi hi hi", phx="lo", pha="hi", s1="lo_hv")
SAMPLING = dict(phases="lo hi hi lo hi hi lo hi lo lo", phx="hi", pha="lo", s1="lo_hv")
RESET = dict(SAMPLING, s1="hi_hv")

# the bench pixel at its reset level, with the column's own load
PIXEL = """
.include "{pixel}"
vpixel pix_pixel pix 0
xpixel pix_pixel pd lo_hv lo_hv hi_hv vddhv 0 pixel
rpd pd 0 1g
iprobe 0 pix dc 0 ac 1
"""

# the column line through the pixel's output resistance, noiseless
FEED = """
vpix pix_s 0 {level}
rpix pix_s pix {resistance} noisy=0
"""

PIXEL_CONTROL = """
.control
set num_threads=1
op
print v(pix) i(vpixel)
ac lin 1 1k 1k
let resistance = mag(v(pix))
print resistance
.endc
.end
"""

TRANSFER_CONTROL = """
.control
set num_threads=1
ac dec 20 1k 10g
let transfer = v(pix) / v(xcds.load_gate)
wrdata {table} real(transfer) imag(transfer)
.endc
.end
"""

NOISE = """
.control
set num_threads=1
option sparse
noise v({plus}{minus}) vvrp dec 20 {start} 10g
{write}setplot noise2
let total = onoise_total
print total
.endc
.end
"""


def deck(body, control):
    header = os.environ["SIGNOFF_HEADER"]
    netlist = os.environ["SIGNOFF_NETLIST"]
    return "\n".join([f"Igula noise", f'.include "{header}"', f'.include "{netlist}"', SUPPLIES, REFERENCES, body,
                       control])


def noise_deck(body, plus, minus="", start="1k", table=None):
    """A .noise deck; with table, the output spectrum is also written to that file."""
    write = f"setplot noise1\nwrdata {table} onoise_spectrum\n" if table else ""
    return deck(body, NOISE.format(plus=plus, minus=f",{minus}" if minus else "", start=start, write=write))


def simulate(name, text, folder, expected):
    """Run one deck; the values printed under the expected names, or an error if any is missing."""
    path = folder / f"{name}.sp"
    path.write_text(text)
    done = subprocess.run(["ngspice", "-b", str(path)], capture_output=True, text=True, cwd=folder, timeout=900)
    (folder / f"{name}.log").write_text(done.stdout + done.stderr)
    values = {}
    for key in expected:
        found = re.search(rf"^{re.escape(key)}\s*=\s*(\S+)", done.stdout, re.M)
        if found:
            values[key] = float(found[1])
    if done.returncode != 0 or len(values) < len(expected) or re.search(r"^Error", done.stdout + done.stderr, re.M):
        raise RuntimeError(f"the run {name} failed; see {folder / (name + '.log')}")
    return values


def run(name, text, folder):
    return simulate(name, text, folder, ["total"])["total"]


def read_table(path, columns):
    """Columns of a wrdata file: the first is the frequency, then each value column once."""
    if not path.is_file():
        raise RuntimeError(f"{path} was not written")
    data = np.loadtxt(path, ndmin=2)
    if data.shape[0] < 2 or data.shape[1] < 2 * columns:
        raise RuntimeError(f"{path} holds no table of {columns} columns")
    return data[:, 0], [data[:, 2 * index + 1] for index in range(columns)]


def column_feed(folder):
    """Thevenin level and output resistance of the bench pixel at its reset level, loaded by the column."""
    pixel = pathlib.Path(__file__).resolve().parent.parent / "benches" / "pixel.sp"
    body = CIRCUIT.format(column=PIXEL.format(pixel=pixel), **SAMPLING)
    found = simulate("pixel", deck(body, PIXEL_CONTROL), folder, ["v(pix)", "i(vpixel)", "resistance"])
    if not 1e3 < found["resistance"] < 1e5 or found["i(vpixel)"] <= 0:
        raise RuntimeError(f"the pixel gives {found['resistance']:.4g} ohm at {found['i(vpixel)']:.4g} A")
    level = found["v(pix)"] + found["i(vpixel)"] * found["resistance"]
    return FEED.format(level=f"{level:.6g}", resistance=f"{found['resistance']:.6g}"), found["resistance"]


def frozen_gate_residue(feed, folder):
    """What the column line has not followed of the load gate's noise when S1 opens, in volts rms.

    The line shows the gate's noise through T(f); the held gate gives T(0) times the noise at that instant. The
    difference, T(f) - T(0), is left in the reset sample alone."""
    body = CIRCUIT.format(column=feed, **RESET)
    run("gate_noise", noise_deck(body, "xcds.load_gate", table="gate_noise.txt"), folder)
    frequency, (spectrum,) = read_table(folder / "gate_noise.txt", 1)
    probe = body + "\nigate 0 xcds.load_gate dc 0 ac 1\n"
    simulate("gate_transfer", deck(probe, TRANSFER_CONTROL.format(table="gate_transfer.txt")), folder, [])
    points, (real, imag) = read_table(folder / "gate_transfer.txt", 2)
    if len(points) != len(frequency) or not np.allclose(points, frequency, rtol=1e-6):
        raise RuntimeError("the gate's noise and transfer runs have different frequency points")
    transfer = real + 1j * imag
    left = np.abs(transfer - transfer[0]) ** 2
    return math.sqrt(np.trapezoid(spectrum ** 2 * left, frequency))


def capacitor_area(netlist, subcircuit, prefix):
    """Area in um2 of the cap_cmim instances of a subcircuit whose names start with prefix."""
    body = re.search(rf"(?ims)^\.subckt\s+{subcircuit}\s.*?^\.ends", netlist)
    if not body:
        raise RuntimeError(f"the netlist has no subcircuit {subcircuit}")
    area = 0.0
    for line in body[0].split("\n"):
        words = line.split()
        if words and words[0].lower().startswith(prefix) and "cap_cmim" in (word.lower() for word in words):
            sizes = dict(re.findall(r"(\w+)=([\d.e+-]+)u", line))
            area += float(sizes["w"]) * float(sizes["l"])
    if area == 0:
        raise RuntimeError(f"no cap_cmim named {prefix}* in {subcircuit}")
    return area


def area_capacitance():
    """F/um2 of cap_cmim at this corner, from the section of cornerCAP.lib that the header loads."""
    header = pathlib.Path(os.environ["SIGNOFF_HEADER"]).read_text()
    found = re.search(r"^\.lib\s+(\S*cornerCAP\.lib)\s+(\w+)", header, re.M | re.I)
    if not found:
        raise RuntimeError("the header loads no cornerCAP.lib section")
    library = pathlib.Path(found[1]).read_text()
    section = re.search(rf"(?ims)^\.lib\s+{found[2]}\b(.*?)^\.endl", library)
    value = re.search(r"cap_carea\s*=\s*([\d.eE*+-]+)", section[1] if section else "")
    if not value:
        raise RuntimeError(f"section {found[2]} of cornerCAP.lib has no cap_carea")
    return eval(value[1], {"__builtins__": {}})  # noqa: S307, a product of two numbers


def main():
    folder = pathlib.Path(os.environ.get("SIGNOFF_DIR", "."))
    kelvin = float(os.environ["SIGNOFF_TEMP"]) + 273.15
    kt = BOLTZMANN * kelvin
    netlist = pathlib.Path(os.environ["SIGNOFF_NETLIST"]).read_text()
    per_um2 = area_capacitance()
    c1 = capacitor_area(netlist, "mdac", "xc1p") * per_um2
    c2 = capacitor_area(netlist, "mdac", "xc2p") * per_um2
    c_a1 = capacitor_area(netlist, "cds", "xca1_") * per_um2

    feed, resistance = column_feed(folder)
    print(f"pixel_kohm = {resistance / 1e3:.4g}")
    amplifying = CIRCUIT.format(column=feed, **AMPLIFYING)
    sampling = CIRCUIT.format(column=feed, **SAMPLING)
    ota_amplifying = run("ota_amplifying", noise_deck(amplifying, "outp", "outn", start=AUTO_ZERO_CORNER), folder)
    ota_auto_zero = run("ota_auto_zero", noise_deck(sampling, "held", start=AUTO_ZERO_CORNER), folder)
    cds_amplifier = run("cds_amplifier", noise_deck(sampling, "vo", start=CDS_CORNER), folder)
    column_load = frozen_gate_residue(feed, folder)

    # each term referred to dSIG, in volts rms
    terms = {
        "cds_ktc": math.sqrt(2 * kt / c_a1),
        "cds_amp": math.sqrt(2) * cds_amplifier / CDS_GAIN,
        "column_load": column_load,
        "sampling_ktc": math.sqrt(2 * kt / (c1 + c2)) / CDS_GAIN,
        "auto_zero": AUTO_ZERO_FACTOR * ota_auto_zero / CDS_GAIN,
        "ota_amp": ota_amplifying / RADIX / CDS_GAIN,
        "later_ktc": math.sqrt(2 * kt / c1) * B_RATIO / RADIX ** 2 / CDS_GAIN,
    }
    for name, value in terms.items():
        print(f"{name}_uv = {value * 1e6:.4g}")
    print(f"vn_uv = {math.sqrt(sum(value ** 2 for value in terms.values())) * 1e6:.4g}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (RuntimeError, KeyError, ValueError, subprocess.TimeoutExpired) as error:
        print(f"noise: {error}", file=sys.stderr)
        sys.exit(1)
