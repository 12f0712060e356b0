# ----------------------------------------------------------------------------
# blocks.py    block simulations that feed the sensor model
# ----------------------------------------------------------------------------
"""Decks for the bridge, FIR-DAC, integrator1 and bias at one corner and
sample, and readers for what they write. Every deck includes the header and
the cell netlist that signoff hands the bench, so its devices are the ones
being judged."""

import os
import re
import subprocess
import sys

import numpy as np

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "benches"))
import convert  # noqa: E402
import measure  # noqa: E402

TEMPERATURES = np.arange(-40.0, 125.1, 5.0)
SEARCH_TEMP  = 25.0
CODE_BITS    = 7
TRIM_CODES   = 16
G_SERVO      = 200e-6
CM_STEP      = 0.02       # virtual-ground step for the node conductance
NOISE_BAND   = (1.0, 5e5)
NOISE_POINTS = 5          # a decade
NOISE_CODES  = (0, 127)   # trim DAC end codes, beside the found code
IBIAS        = 1e-6
IBIAS_DRIFT  = 0.01       # after the search, either way

# one-sigma spread of each sheet resistance from the kit's statistical
# models (one third of the corner range), relative to the corner's value
SHEET_SIGMA = {"rsil": 0.0467, "rhigh": 0.0833, "rppd": 0.033}


class SimulationError(Exception):
    pass


# ============================================================================
# Deck pieces
# ============================================================================

def sheet_lines(sheets):
    """Sheet resistances that replace the corner's own, for one part."""
    if not sheets:
        return ""
    return "\n".join(f".param rsh_{name} = {value:.6g}" for name, value in sheets.items())


def corner_sheets(header):
    """Sheet resistances that the header's section of the kit's cornerRES.lib
    sets (rsh_rsil, rsh_rhigh, rsh_rppd), which sheet_lines overrides."""
    try:
        with open(header) as handle:
            text = handle.read()
        match = re.search(r"^\s*\.lib\s+(\S*cornerRES\.lib)\s+(\S+)", text, flags=re.M | re.I)
        if not match:
            raise SimulationError(f"{header} loads no section of cornerRES.lib")
        library, section = match.groups()
        with open(library) as handle:
            body = re.search(rf"^\s*\.lib\s+{re.escape(section)}\s*$(.*?)^\s*\.endl",
                             handle.read(), flags=re.M | re.S | re.I)
    except OSError as error:
        raise SimulationError(f"corner sheets: {error}") from None
    if not body:
        raise SimulationError(f"{library} has no section {section}")
    sheets = {}
    for name in SHEET_SIGMA:
        value = re.search(rf"^\s*\.param\s+rsh_{name}\s*=\s*([0-9.eE+-]+)\s*$", body.group(1), flags=re.M | re.I)
        if not value:
            raise SimulationError(f"section {section} of {library} sets no rsh_{name}")
        sheets[name] = float(value.group(1))
    return sheets


def trim_sources(vdd, code):
    return "\n".join(f"Vtrim{bit}  trim{bit} 0  {vdd * ((code >> bit) & 1)}" for bit in range(4))


def trim_alters(vdd, code):
    return [f"alter vtrim{bit} dc = {vdd * ((code >> bit) & 1)}" for bit in range(4)]


def code_alters(vdd, code):
    return [f"alter vcode{bit} dc = {vdd * ((code >> bit) & 1)}" for bit in range(CODE_BITS)]


def control(steps):
    """The control block that runs steps and writes tables by vector name."""
    return "\n".join([".control", "set wr_singlescale", "set wr_vecnames", "option numdgt=9",
                      *steps, ".endc", ".end", ""])


def dac_state(instance, ones, vdd):
    """Hold a FIR-DAC all ones or all zeros. With ph1 high every master
    latch holds and drives its tap through the open slave. Node sets do not
    survive ngspice's gmin stepping, so each master node gets 1 kohm to the
    rail that it sits at, which carries no current once it is there."""
    rail = "vdd" if ones else "0"
    return "\n".join(f"Rset{tap}{instance}  {instance}.m{tap}a  {rail}  1k" for tap in range(1, 5))


# ============================================================================
# Trim deck
# ============================================================================

def trim_deck(header, netlist, vdd, sheets):
    """Bridge at every trim code and the FIR-DAC all ones and all zeros, held
    at VDD/3 at the production test's 25 C."""
    steps = []
    for upper in range(4):
        steps += [f"alter vtrim2 dc = {vdd * (upper & 1)}", f"alter vtrim3 dc = {vdd * (upper >> 1)}",
                  f"dc vtrim0 0 {vdd} {vdd} vtrim1 0 {vdd} {vdd}",
                  f"wrdata trim{upper}.dat i(vbrp) i(vbrn) i(vonep) i(vonen) i(vzerop) i(vzeron)"]
    # conductance of each virtual ground, at the centre code
    steps += [f"alter vtrim{bit} dc = {vdd * ((8 >> bit) & 1)}" for bit in range(4)]
    steps += [f"dc vcm {vdd / 3 - CM_STEP / 2:.6g} {vdd / 3 + CM_STEP / 2:.6g} {CM_STEP:g}",
              "wrdata conductance.dat i(vbrp) i(vbrn) i(vonep) i(vonen) i(vzerop) i(vzeron)"]
    return f"""HUTCAL model: bridge at each trim code and the FIR-DAC span
.include {header}
.include {netlist}
{sheet_lines(sheets)}
.temp {SEARCH_TEMP}

Vdd     vdd    0  {vdd}
Vcm     cm     0  {vdd / 3:.6g}
Vsearch search 0  0
Vph1    ph1    0  {vdd}
Vph1b   ph1b   0  0
Vbit    bit    0  0
{trim_sources(vdd, 0)}

Xbridge vdd 0 trim0 trim1 trim2 trim3 search brp brn  bridge
Vbrp    brp    cm  0
Vbrn    brn    cm  0
Xone    vdd 0 ph1 ph1b bit search onep onen a1p a1n a2p a2n a3p a3n  fir_dac
Vonep   onep   cm  0
Vonen   onen   cm  0
Xzero   vdd 0 ph1 ph1b bit search zerop zeron b1p b1n b2p b2n b3p b3n  fir_dac
Vzerop  zerop  cm  0
Vzeron  zeron  cm  0
{dac_state("xone", True, vdd)}
{dac_state("xzero", False, vdd)}

.options klu rshunt=1e12
{control(steps)}"""


def read_trim(folder):
    """Differential currents into the virtual grounds at each trim code:
    bridge, FIR-DAC all ones and all zeros, in A. Each table holds four
    codes, trim0 inner."""
    result = {}
    for upper in range(4):
        table = read_columns(os.path.join(folder, f"trim{upper}.dat"))
        try:
            currents = {name: table[f"i({name})"] for name in
                        ("vbrp", "vbrn", "vonep", "vonen", "vzerop", "vzeron")}
        except KeyError as error:
            raise SimulationError(f"trim deck: no current {error}") from None
        if len(currents["vbrp"]) != 4:
            raise SimulationError(f"trim deck: {len(currents['vbrp'])} codes in table {upper}")
        for lower in range(4):
            result[4 * upper + lower] = {
                "bridge": currents["vbrp"][lower] - currents["vbrn"][lower],
                "ones": currents["vonep"][lower] - currents["vonen"][lower],
                "zeros": currents["vzerop"][lower] - currents["vzeron"][lower],
            }
    table = read_columns(os.path.join(folder, "conductance.dat"))
    if len(table["i(vbrp)"]) != 2:
        raise SimulationError("trim deck: no conductance step")
    # both taps of the DAC counted half ones, half zeros, as in conversion
    per_side = []
    for side in ("p", "n"):
        current = table[f"i(vbr{side})"] + (table[f"i(vone{side})"] + table[f"i(vzero{side})"]) / 2
        per_side.append(-(current[1] - current[0]) / CM_STEP)
    result["conductance"] = float(np.mean(per_side))
    return result


# ============================================================================
# Sensor deck
# ============================================================================

SWEEP_NODES = ("v(vgp) v(vgn) v(v1p) v(v1n) i(vbrp) i(vbrn) i(vzerop) i(vzeron) "
               "i(vonep) i(vonen) i(vleakp) i(vleakn)")
SWEEP = f"dc temp {TEMPERATURES[0]:g} {TEMPERATURES[-1]:g} {TEMPERATURES[1] - TEMPERATURES[0]:g}"
# from the operating point's own 125 C; from -40 C ngspice falls back to gmin stepping
SWEEP_DOWN = f"dc temp {TEMPERATURES[-1]:g} {TEMPERATURES[0]:g} {TEMPERATURES[0] - TEMPERATURES[1]:g}"
OPERATING_POINT = "conversion.ic"
NODESET = "conversion_nodeset.spice"
SENSOR_ONLY = (".ic v(capa)", ".ic v(xcap.")


def core_lines(vdd, sheets, trim_code, code=None):
    """Bias, first integrator, bridge and FIR-DAC on the virtual grounds,
    and a second FIR-DAC held all ones at copies of their voltages. The
    mode pins start in the search, with the trial code 1000000, unless a
    found code is given."""
    codes = (1 << (CODE_BITS - 1)) if code is None else code
    search = vdd if code is None else 0
    code_sources = "\n".join(f"Vcode{bit}  code{bit} 0  {vdd * ((codes >> bit) & 1)}"
                              for bit in range(CODE_BITS))
    return f"""{sheet_lines(sheets)}
{convert.inline(os.path.join(ROOT, "circuits", "integrator1.spice"))}

* supplies, bias input and mode pins
Vdd     vdd    0  {vdd}
Ibias   vdd    ibias  {IBIAS:g}
Vsearch search 0  {search}
Vshort  short  0  0
Vph1    ph1    0  {vdd}
Vph1b   ph1b   0  0
Vbit    bit    0  0
{trim_sources(vdd, trim_code)}
{code_sources}

Xbias   vdd 0 ibias ib_op1 ib_trim ib_op2  bias
Xint1   vdd 0 ib_op1 ib_trim opp opn v1p v1n search short
+       code0 code1 code2 code3 code4 code5 code6  integrator1
Vleakp  vgp    opp  0
Vleakn  vgn    opn  0

* bridge and FIR-DAC (all zeros) on the virtual grounds
Xbridge vdd 0 trim0 trim1 trim2 trim3 search brp brn  bridge
Vbrp    brp    vgp  0
Vbrn    brn    vgn  0
Xzero   vdd 0 ph1 ph1b bit search zerop zeron b1p b1n b2p b2n b3p b3n  fir_dac
Vzerop  zerop  vgp  0
Vzeron  zeron  vgn  0
{dac_state("xzero", False, vdd)}

* a second FIR-DAC, all ones, at copies of the virtual-ground voltages
Ecopyp  copyp  0  vgp 0  1
Ecopyn  copyn  0  vgn 0  1
Xone    vdd 0 ph1 ph1b bit search onep onen a1p a1n a2p a2n a3p a3n  fir_dac
Vonep   onep   copyp  0
Vonen   onen   copyn  0
{dac_state("xone", True, vdd)}

* Servo: off for the search, in which the opamp runs open loop. In the
* conversion set-up it holds the output near zero and stands in for the
* loop's average, so the virtual grounds sit at the opamp's balance.
Vservo  servo  0  {0 if code is None else 1}
Bservp  0 vgp  I = -{G_SERVO / 2}*v(servo)*(v(v1p)-v(v1n))
Bservn  0 vgn  I =  {G_SERVO / 2}*v(servo)*(v(v1p)-v(v1n))

* differential test current, into vgp and out of vgn
Iin     vgn    vgp  dc 0 ac 1
"""


def sensor_deck(header, netlist, vdd, sheets, trim_code, search_temp, gain_temp):
    """The search at search_temp, made by the same rule as the logic, then
    the conversion set-up swept over temperature with the found code held,
    and its last point written for the decks that follow, then the
    open-loop gain and the MIM capacitance at gain_temp. The AC analysis
    leaves its small-signal solution in the node vector, so the point is
    written before it."""
    # each decision is echoed, so the found code needs no further solution
    search = []
    for bit in reversed(range(CODE_BITS)):
        search += [f"alter vcode{bit} dc = {vdd}", f"dc temp {search_temp} {search_temp} 1",
                   # positive output: the code under test is too high
                   "if v(v1p) > v(v1n)", f"alter vcode{bit} dc = 0", f"echo decision{bit} = 0",
                   "else", f"echo decision{bit} = 1", "end"]
    return f"""HUTCAL model: search, conversion set-up over temperature and gain
.include {header}
.include {netlist}
{core_lines(vdd, sheets, trim_code)}
* one C_int1 unit, for the corner's MIM capacitance
Vcap    capa   0  dc 0 ac 1
Xcap    capa   0  cap_cmim w=70.7u l=70.7u

* klu: a third less time on the DC solutions; .noise runs in its own deck
.options klu rshunt=1e12
.control
set wr_singlescale
set wr_vecnames
option numdgt=9

* search
{chr(10).join(search)}

* conversion set-up
alter vsearch dc = 0
alter vservo dc = 1
{SWEEP}
wrdata sweep.dat {SWEEP_NODES}
wrnodev {OPERATING_POINT}

* open-loop gain at 1 Hz, below the opamp's first pole, and the capacitance
option temp = {gain_temp}
ac dec 1 1 1k
let gain = mag(v(v1p)-v(v1n))/mag(v(vgp)-v(vgn))
let unit_cap = mag(i(vcap))/(2*pi*1k)
print gain[0] unit_cap[3]
.endc
.end
"""


def noise_table(codes, code):
    """noise.dat for the found code, the first, and noise_codeN.dat else."""
    return "noise.dat" if code == codes[0] else f"noise_code{code}.dat"


def write_nodeset(folder):
    """The sensor deck's conversion operating point at 125 C as .nodeset
    cards, without the capacitance test's nodes. Every later deck of the
    part starts its operating points from it, which takes 10 to 20
    iterations at any temperature of the sweep in place of about a
    thousand of gmin stepping. Where the circuit differs more (another
    trim code) ngspice falls back to gmin stepping and reaches the same
    point."""
    try:
        with open(os.path.join(folder, OPERATING_POINT)) as handle:
            cards = [line.replace(".ic ", ".nodeset ", 1) for line in handle
                     if line.startswith(".ic ") and not line.startswith(SENSOR_ONLY)]
    except OSError:
        raise SimulationError("sensor deck: no operating point written") from None
    if len(cards) < 10:
        raise SimulationError(f"sensor deck: {len(cards)} nodes in the operating point")
    with open(os.path.join(folder, NODESET), "w") as handle:
        handle.writelines(cards)
    return NODESET


def conversion_deck(header, netlist, vdd, sheets, trim_code, code, noise_codes, temp, ibias_drift=False):
    """The conversion set-up with the found search code, from the sensor
    deck's operating point: the noise current referred to the virtual
    grounds at each of noise_codes in turn (the found one first, if any),
    and with ibias_drift the temperature sweep with IBIAS moved either way
    after the search. No KLU, which breaks .noise."""
    def noise(codes):
        steps = []
        for each in codes:
            steps += code_alters(vdd, each)
            steps += [f"noise v(v1p,v1n) iin dec {NOISE_POINTS} {NOISE_BAND[0]:g} {NOISE_BAND[1]:g}",
                      "setplot previous", f"wrdata {noise_table(noise_codes, each)} inoise_spectrum"]
        return steps

    steps = noise(noise_codes[:2])
    if ibias_drift:
        steps += code_alters(vdd, code)
        for name, sign in (("up", 1), ("down", -1)):
            steps += [f"alter ibias dc = {IBIAS * (1 + sign * IBIAS_DRIFT):.6g}", SWEEP_DOWN,
                      f"wrdata sweep_ibias_{name}.dat {SWEEP_NODES}"]
        steps += [f"alter ibias dc = {IBIAS:g}"]
    # the farthest code last: its operating point misses the nodeset
    if noise_codes[2:]:
        steps += [f"option temp = {temp}"] + noise(noise_codes[2:])
    return f"""HUTCAL model: noise and IBIAS drift of the conversion set-up
.include {header}
.include {netlist}
{core_lines(vdd, sheets, trim_code, code)}
.temp {temp}
.options rshunt=1e12
.include {NODESET}
{control(steps)}"""


# ============================================================================
# Residual deck
# ============================================================================

def residual_deck(header, netlist, vdd, sheets, trim_codes, code):
    """The conversion set-up of one part with the found search code held,
    swept over temperature at each bridge trim code in turn, from the
    operating point of the part whose sensor deck ran in the same folder."""
    steps = []
    for trim_code in trim_codes:
        steps += trim_alters(vdd, trim_code)
        steps += [SWEEP_DOWN, f"wrdata residual{trim_code}.dat {SWEEP_NODES}"]
    return f"""HUTCAL model: conversion set-up at neighbouring trim codes
.include {header}
.include {netlist}
{core_lines(vdd, sheets, trim_codes[0], code)}
.options klu rshunt=1e12
.include {NODESET}
{control(steps)}"""


def read_columns(path):
    """Columns of a wrdata table by name; the first is the scale."""
    try:
        return measure.read_table(path, scale=None)
    except measure.MeasureError as error:
        raise SimulationError(str(error)) from None


def printed_values(log, name):
    """Every value that the log printed under name, in order."""
    pattern = re.escape(name.lower()) + r"\s*=\s*(\S+)"
    values = []
    for match in re.finditer(pattern, log.lower()):
        text = match.group(1).rstrip(",")
        try:
            values.append(float(text))
        except ValueError:
            raise SimulationError(f"unreadable value of {name}: {text}") from None
    return values


def read_sweep(folder, name):
    """One conversion set-up sweep over TEMPERATURES, rising, whichever way
    it ran."""
    sweep = read_columns(os.path.join(folder, name))
    temperature = next(iter(sweep.values()))
    if len(temperature) == len(TEMPERATURES) and np.allclose(temperature[::-1], TEMPERATURES):
        sweep = {key: values[::-1] for key, values in sweep.items()}
        temperature = next(iter(sweep.values()))
    if len(temperature) != len(TEMPERATURES) or not np.allclose(temperature, TEMPERATURES):
        raise SimulationError(f"{name}: the sweep did not cover every temperature")
    return sweep


def read_sensor(folder, log):
    """Found code from the echoed decisions, temperature sweeps, open-loop
    gain and MIM capacitance from the sensor deck."""
    code = 0
    for bit in range(CODE_BITS):
        values = printed_values(log, f"decision{bit}")
        if len(values) != 1 or values[0] not in (0.0, 1.0):
            raise SimulationError(f"sensor deck: decision {bit} printed as {values}")
        code |= int(values[0]) << bit

    sweep = read_sweep(folder, "sweep.dat")
    gain, unit_cap = printed_values(log, "gain[0]"), printed_values(log, "unit_cap[3]")
    if len(gain) != 1 or len(unit_cap) != 1 or not 1e2 < gain[0] < 1e7 or not 1e-12 < unit_cap[0] < 1e-10:
        raise SimulationError(f"sensor deck: gain {gain} and unit capacitance {unit_cap} out of reach")
    return {"code": code, "temperature": next(iter(sweep.values())), "sweep": sweep,
            "gain": gain[0], "unit_cap": unit_cap[0]}


def read_drift(folder):
    """Sweeps with IBIAS moved up and down, by the sign of the move."""
    return {sign: read_sweep(folder, f"sweep_ibias_{name}.dat") for name, sign in (("up", 1), ("down", -1))}


def read_noise(folder, codes):
    """Noise current density referred to the test source, in A/sqrt(Hz), at
    each search code, on one frequency scale."""
    frequency, densities = None, {}
    for code in codes:
        noise = read_columns(os.path.join(folder, noise_table(codes, code)))
        scale = next(iter(noise.values()))
        density = noise.get("inoise_spectrum")
        if density is None or len(scale) < 10 or np.any(density <= 0):
            raise SimulationError(f"noise deck: no input noise spectrum at code {code}")
        if frequency is not None and (len(scale) != len(frequency) or not np.allclose(scale, frequency)):
            raise SimulationError(f"noise deck: code {code} has its own frequencies")
        frequency, densities[code] = scale, density
    return {"noise_frequency": frequency, "noise_density": densities[codes[0]], "noise_codes": densities}


# ============================================================================
# Running
# ============================================================================

def run(folder, name, text):
    """Run one deck in folder and return what it printed. Its output goes to
    NAME.log and its messages to NAME.err, so that notes never split a
    printed value. Any ngspice error or non-convergence fails."""
    path = os.path.join(folder, name + ".sp")
    with open(path, "w") as handle:
        handle.write(text)
    log_path, err_path = (os.path.join(folder, name + suffix) for suffix in (".log", ".err"))
    with open(log_path, "w") as log_file, open(err_path, "w") as err_file:
        result = subprocess.run(["ngspice", "-b", path], cwd=folder, stdout=log_file, stderr=err_file)
    with open(log_path) as handle:
        log = handle.read()
    with open(err_path) as handle:
        messages = handle.read()
    stops = re.findall(r"^.*(?:Error|error:|Timestep too small|doAnalyses: .*|no convergence|"
                       r"simulation\(s\) aborted|no such).*$", log + messages, flags=re.M)
    if result.returncode != 0 or stops:
        raise SimulationError(f"{name}: {stops[0].strip() if stops else f'ngspice exit {result.returncode}'}")
    return log
