#!/usr/bin/env python3
"""Real-number model of ccia against its transistors at one corner

Runs the block simulations that give the model its parameters, writes the
parameter file, runs the model in Icarus and prints its figures.
"""
import argparse
import math
import os
import re
import subprocess
import sys
import tomllib

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import sine_fit  # noqa: E402

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
SAMPLE_NS = 50.0

# Parameter file of the clock logic's testbench, written at tt by make model-params
COMMITTED_PARAMS = "tests/cases/model_params_tt.txt"

# Model time step of each run: static phases need no edge resolution
STEP_NS = {"gain": 20.0, "large": 10.0, "top": 2.5}

# Capacitors read from the netlists, by instance
CAPACITORS = {
    "cin": ("netlist/ccia.sp", "xcinp"),
    "cfb": ("netlist/ccia.sp", "xcfbp"),
    "chp": ("netlist/ccia.sp", "xchpp"),
    "cint": ("netlist/servo.sp", "xcip"),
    "cres": ("netlist/servo.sp", "xcrp"),
}

# Resistors read from the netlists, by instance
RESISTORS = {
    "r_iso": ("netlist/servo.sp", "xrip"),
}

# Estimated route loads of ccia outside the core, by instance
WIRES = {
    "cw_vg": "cwvgp",
    "cw_out": "cwoutp",
    "cw_fb": "cwfbp",
    "cw_c": "cwcp",
}

SPICEINIT = """set num_threads=1
set ng_nomodcheck
set norefvalue
set numdgt=10
set ngbehavior=hsa
"""


class ModelError(Exception):
    pass


# Netlist facts

def netlist_line(path, instance):
    with open(os.path.join(ROOT, path)) as handle:
        for line in handle:
            fields = line.split()
            if fields and fields[0] == instance:
                return line.split(";")[0].split("$")[0].strip()
    raise ModelError(f"{path}: no instance {instance}")


def capacitor_probe(name, path, instance):
    """The instance's own line, moved between a probe node and ground"""
    fields = netlist_line(path, instance).split()
    return f"x{name} t_{name} 0 " + " ".join(fields[3:]) + f"\nv{name} t_{name} 0 dc 0 ac 1\n"


def resistor_probe(name, path, instance):
    """The instance's own line, from a probe node to ground with its body grounded"""
    fields = netlist_line(path, instance).split()
    return f"x{name} t_{name} 0 0 " + " ".join(fields[4:]) + f"\nv{name} t_{name} 0 dc 0 ac 1\n"


def wire_value(instance):
    fields = netlist_line("netlist/ccia.sp", instance).split()
    return spice_number(fields[3])


def spice_number(text):
    scale = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6, "g": 1e9}
    match = re.fullmatch(r"([-+0-9.eE]+)(meg|[fpnumkg])?", text.lower())
    if not match:
        raise ModelError(f"not a number: {text}")
    return float(match.group(1)) * scale.get(match.group(2) or "", 1.0)


def bench_parameter(name):
    with open(os.path.join(ROOT, "bench/settings.inc")) as handle:
        for line in handle:
            match = re.match(rf"\.param\s+{name}\s*=\s*(\S+)", line)
            if match:
                return spice_number(match.group(1))
    raise ModelError(f"bench/settings.inc: no parameter {name}")


def handover_profile(path=None):
    """itune points of the handover as (time, current), and the time that measurements start"""
    path = path or os.path.join(ROOT, "bench/handover.inc")
    with open(path) as handle:
        lines = [line.split(";")[0].rstrip() for line in handle if not line.lstrip().startswith("*")]
    text, parameters = "", {}
    for index, line in enumerate(lines):
        fields = line.split()
        if fields and fields[0].lower() == "iit":
            text = line
            for more in lines[index + 1:]:
                if not more.startswith("+"):
                    break
                text += " " + more[1:]
        if fields and fields[0].lower() == ".param":
            for name, value in re.findall(r"(\w+)\s*=\s*(\S+)", line):
                parameters[name] = spice_number(value)
    match = re.search(r"pwl\s*\(([^)]*)\)", text, re.IGNORECASE)
    if not match:
        raise ModelError(f"{path}: no pwl source iit")
    numbers = [spice_number(value) for value in match.group(1).split()]
    if len(numbers) < 4 or len(numbers) % 2:
        raise ModelError(f"{path}: the pwl needs pairs of time and current")
    points = list(zip(numbers[0::2], numbers[1::2]))

    # check the points against the two settings and the window parameter
    if any(later[0] <= earlier[0] for earlier, later in zip(points, points[1:])):
        raise ModelError(f"{path}: the pwl times do not rise")
    for (_, current), name in ((points[0], "itune_fast"), (points[-1], "itune_slow")):
        if not math.isclose(current, bench_parameter(name), rel_tol=1e-6):
            raise ModelError(f"{path}: the pwl does not end on {name}")
    falling = [time for (time, current), later in zip(points, points[1:]) if later[1] < current]
    if not math.isclose(parameters.get("handover_start", -1.0), falling[0], rel_tol=1e-6):
        raise ModelError(f"{path}: handover_start is not where the pwl starts to fall")
    if not math.isclose(parameters.get("handover_stop", -1.0), points[-1][0], rel_tol=1e-6):
        raise ModelError(f"{path}: handover_stop is not the last pwl time")
    if parameters.get("measure_start", -1.0) < points[-1][0]:
        raise ModelError(f"{path}: measure_start is missing or before handover_stop")
    return points, parameters["measure_start"]


# Decks

def deck_head(title, env):
    return (f"{title}\n.include {env['header']}\n.include {env['netlist']}\n"
            f".include {ROOT}/netlist/ccia.sp\n.include {ROOT}/bench/settings.inc\n")


def ota_deck(env):
    """The drawn core in static phase 1 with its bias, OTA gates reached through the loop-break ports"""
    probes = "".join(capacitor_probe(name, *where) for name, where in CAPACITORS.items())
    probes += "".join(resistor_probe(name, *where) for name, where in RESISTORS.items())
    cfb = netlist_line("netlist/ccia.sp", "xcfbp").split()[3:]
    return deck_head("model blocks: OTA of the core opened at its gates, static phase 1", env) + f"""
* supply and bias
vdd vdd 0 {{vdd}}
iib vdd ibias 5u
xbias ibias vcm ib_ota ib_cmfb ib_servo vrfb vdd 0 bias
vsrv vdd ib_servo 0.6

* sensor at mid-supply
vcms scm 0 {{vdd/2}}
rsp scm inp 1k
rsn scm inn 1k

* static phase 1
vp1 p1 0 {{vdd}}
vp1b p1b 0 0
vp2 p2 0 0
vp2b p2b 0 {{vdd}}

* inverting gain of 10 around the OTA through noiseless gigaohm resistors
vgcm gcm 0 {{vdd/2}}
vxd xd 0 dc 0 ac 1
esp sip gcm xd 0 0.5
esn sin gcm xd 0 -0.5
rip sip gpr 100meg noisy=0
rin sin gnr 100meg noisy=0
rfp outp gnr 1g noisy=0
rfn outn gpr 1g noisy=0
vigp gpr gp 0
vign gnr gn 0

* core with Cfb on each feedback node and the servo side at mid-supply
xcore inp inn ap an gp gn outp outn fbp fbn vcm vcm cp cn cmc cmc vcm ib_ota ib_cmfb
+ p1 p1b p2 p2b p1 p1b p2 p2b vdd 0 ccia_core
xcfbp fbp gcm {" ".join(cfb)}
xcfbn fbn gcm {" ".join(cfb)}
cwoutp outp 0 {wire_value('cwoutp')}
cwoutn outn 0 {wire_value('cwoutp')}
cwfbp fbp 0 {wire_value('cwfbp')}
cwfbn fbn 0 {wire_value('cwfbp')}
cloadp outp 0 5p
cloadn outn 0 5p

* outputs held at mid-supply for the short-circuit current, open otherwise
rshp outp shp 1e12
rshn outn shn 1e12
vshp shp 0 {{vdd/2}}
vshn shn 0 {{vdd/2}}

* capacitor probes
{probes}
.control
set wr_singlescale
set wr_vecnames

* transfer: gate voltage against output over the whole swing
dc vxd -0.14 0.14 7m
let vin = v(gp)-v(gn)
let vod = v(outp)-v(outn)
wrdata ota_transfer.txt vin vod

* short-circuit current
alter rshp 1
alter rshn 1
dc vxd -0.13 0.13 6.5m
let isc = i(vshp)-i(vshn)
let vin = v(gp)-v(gn)
wrdata ota_current.txt vin isc

* transconductance with the outputs held, at the frequency of the load estimate
alter vxd dc=0
ac lin 1 20k 20k
let gsc = abs((i(vshp)-i(vshn))/(v(gp)-v(gn)))
echo "gm_held = $&gsc"
alter rshp 1e12
alter rshn 1e12

* open-loop response with 5 pF and with 15 pF per side
ac dec 10 1 100meg
let h = (v(outp)-v(outn))/(v(gp)-v(gn))
let ygate = -i(vigp)/v(gp)
let hmag = abs(h)
let hph = 180/pi*cph(h)
let ycap = imag(ygate)
wrdata ota_ac5.txt hmag hph ycap
alter cloadp 15p
alter cloadn 15p
ac dec 10 1 100meg
let h = (v(outp)-v(outn))/(v(gp)-v(gn))
let hmag = abs(h)
let hph = 180/pi*cph(h)
wrdata ota_ac15.txt hmag hph
alter cloadp 5p
alter cloadn 5p

* capacitors at this corner
ac lin 1 1k 1k
let w = 2*pi*1e3
""" + "".join(f"let c_{name} = abs(imag(i(v{name})))/w\necho \"{name} = $&c_{name}\"\n"
              for name in CAPACITORS) + "".join(
        f"let {name} = 1/abs(real(i(v{name})))\necho \"{name} = $&{name}\"\n"
        for name in RESISTORS) + """.endc
.end
"""


def rint_deck(env):
    """Rint at both settings"""
    return deck_head("model blocks: Rint at both settings", env) + f"""
* Lower the shunt conductance, which is near the slow setting's own.
.option gmin=1e-15

* supply and tuning
vdd vdd 0 {{vdd}}
vcm cm 0 {{vdd/2}}
iit vdd itune {{itune_fast}}
iits vdd itune {{itune_slow}}

* one side of Rint, summing end and ladder middle at mid-supply
vrin rin cm 0
vsum cm rsum 0
xrbias itune bp vdd 0 servo_rint_bias
xrint rin rsum cm bp itune vdd 0 servo_rint

.control
set wr_singlescale
set wr_vecnames

* fast setting, then slow
let islow = @iits[dc]
alter iits dc=0
dc vrin -0.3 0.3 0.005
let vr = v(rin)-v(cm)
let ir = -i(vsum)
wrdata rint_fast.txt vr ir
alter iit dc=0
alter iits dc=$&islow
dc vrin -0.3 0.3 0.005
let vr = v(rin)-v(cm)
let ir = -i(vsum)
wrdata rint_slow.txt vr ir
.endc
.end
"""


def servo_deck(env):
    """The servo amplifier's transfer, Rfb and the hold switch at their operating points"""
    return deck_head("model blocks: servo amplifier and Rfb", env) + f"""
* supply and bias
vdd vdd 0 {{vdd}}
vcm cm 0 {{vdd/2}}
iib vdd ibias 5u

* bias block: the servo amplifier's current and Rfb's gate bias
xbias ibias vcmb ibo ibc sib vrfb vdd 0 bias

* servo amplifier alone, common-mode loop closed
vsd sd 0 0
esp sgp cm sd 0 0.5
esn sgn cm sd 0 -0.5
xsamp sgp sgn sop son scmc scmc cm sib vdd 0 servo_ota

* whole servo held, hpp driven about VCM through its hold switches
iibh vdd ibiash 5u
xbiash ibiash vcmh iboh ibch sibh vrfbh vdd 0 bias
iith vdd ith {{itune_slow}}
vhh hh 0 {{vdd}}
vhl hl 0 0
vhp hps cm 0
xservo cm cm hps hns hh hl ith cm sibh vdd 0 servo

* Rfb about the bias block's VCM
vfb rfa vcmb 0
vfbr vcmb rfb 0
xrfb rfa rfb vcmb vrfb 0 pseudo_resistor

.control
set wr_singlescale
set wr_vecnames

* servo amplifier transfer
dc vsd -12m 12m 100u
let vs = v(sd)
let vso = v(sop)-v(son)
wrdata servo_transfer.txt vs vso

* Rfb about its operating point
dc vfb -10m 10m 10m
let irfb = i(vfbr)
let g = abs(irfb[2]-irfb[0])/0.02
echo "g_rfb = $&g"

* hold switch about VCM
dc vhp -10m 10m 10m
let ihold = i(vhp)
let rh = 0.02/abs(ihold[2]-ihold[0])
echo "r_hold = $&rh"
.endc
.end
"""


def gain_deck(env, phase):
    """The transistors' static .ac gain, as bench/gain.sp"""
    with open(os.path.join(ROOT, "bench/gain.sp")) as handle:
        text = handle.read()
    body = text.split("\n", 1)[1]
    body = substitute(body, "$ROOT", ROOT)
    body = substitute(body, "ac dec 20 1 10meg", "ac dec 20 100 20k")
    body = substitute(body, "rsp sp inp 1k", "rsp sp inp 1k noisy=0")
    body = substitute(body, "rsn sn inn 1k", "rsn sn inn 1k noisy=0")
    body = substitute(body, ".endc", """
* input-referred noise over the chopping band, as bench/noise.sp
noise v(outp,outn) vsp lin 11 45k 55k 1
setplot noise1
let psd = inoise_spectrum*inoise_spectrum
let en = sqrt(mean(psd))
echo "noise_density = $&en"
.endc""")
    return (f"model check: static .ac gain of ccia\n.include {env['header']}\n"
            f".include {env['netlist']}\n.param phase={phase}\n" + body)


def substitute(text, old, new):
    """Replace every old with new; fail when old is absent, so a changed bench cannot slip through"""
    if old not in text:
        raise ModelError(f"nothing to replace: the copied bench has no {old!r}")
    return text.replace(old, new)


def run_spice(name, text, folder):
    path = os.path.join(folder, name + ".sp")
    with open(path, "w") as handle:
        handle.write(text)
    log = os.path.join(folder, name + ".log")
    print(f"model: ngspice {name}", flush=True)
    with open(log, "w") as handle:
        result = subprocess.run(["ngspice", "-b", path], cwd=folder, stdout=handle,
                                stderr=subprocess.STDOUT)
    with open(log) as handle:
        output = handle.read()
    if result.returncode != 0 or re.search(r"^Error|error:|simulation\(s\) aborted", output,
                                           re.MULTILINE | re.IGNORECASE):
        raise ModelError(f"ngspice {name} failed, see {log}")
    return figures(output)


def figures(text):
    found = {}
    for line in text.splitlines():
        match = re.match(r"^\s*([A-Za-z_]\w*)\s*=\s*([-+0-9.eE]+)\s*$", line)
        if match:
            found[match.group(1)] = float(match.group(2))
    return found


def read_columns(path, count):
    """wrdata table with one scale and at least count value columns"""
    rows = sine_fit.read_table(path)
    if len(rows) < 3 or len(rows[0]) < count + 1:
        raise ModelError(f"{path}: too few rows or columns")
    for row in rows:
        if any(math.isnan(value) or math.isinf(value) for value in row):
            raise ModelError(f"{path}: a value is not finite")
    return rows


def need(values, *names):
    for name in names:
        if name not in values or not math.isfinite(values[name]):
            raise ModelError(f"no value of {name} was printed")
    return [values[name] for name in names]


# Parameters

def interpolate(xs, ys, x):
    if x <= xs[0]:
        index = 0
    elif x >= xs[-1]:
        index = len(xs) - 2
    else:
        low, high = 0, len(xs) - 1
        while high - low > 1:
            middle = (low + high) // 2
            if xs[middle] <= x:
                low = middle
            else:
                high = middle
        index = low
    share = (x - xs[index]) / (xs[index + 1] - xs[index])
    return ys[index] + share * (ys[index + 1] - ys[index])


def monotonic(xs, ys):
    """Keep the points where ys rises strictly, so the curve can be inverted"""
    kept_x, kept_y = [xs[0]], [ys[0]]
    for x, y in zip(xs[1:], ys[1:]):
        if y > kept_y[-1] + 1e-12:
            kept_x.append(x)
            kept_y.append(y)
    if len(kept_x) < 3:
        raise ModelError("a transfer curve does not rise")
    return kept_x, kept_y


def uniform(xs, ys, low, high, count):
    step = (high - low) / (count - 1)
    return low, step, [interpolate(xs, ys, low + index * step) for index in range(count)]


def ota_parameters(folder, values, loads):
    """Transconductance table, inverse transfer table, output capacitance, second pole"""
    transfer = read_columns(os.path.join(folder, "ota_transfer.txt"), 2)
    current = read_columns(os.path.join(folder, "ota_current.txt"), 2)

    # input needed for each output level, centred on the OTA's own offset
    pairs = sorted((row[2], row[1]) for row in transfer)
    kept_out, kept_in = monotonic([p[0] for p in pairs], [p[1] for p in pairs])
    offset = interpolate(kept_out, kept_in, 0.0)
    kept_in = [value - offset for value in kept_in]
    swing_low, swing_high = kept_out[0], kept_out[-1]
    a0 = 0.1 / (interpolate(kept_out, kept_in, 0.05) - interpolate(kept_out, kept_in, -0.05))
    inverse = uniform(kept_out, kept_in, swing_low, swing_high, 401)

    # short-circuit current against the gate voltage, on the same offset
    pairs = sorted((row[1] - offset, row[2]) for row in current)
    vin_c, isc = monotonic([p[0] for p in pairs], [p[1] for p in pairs])
    isc_zero = interpolate(vin_c, isc, 0.0)
    isc = [value - isc_zero for value in isc]
    gm = (interpolate(vin_c, isc, 5e-3) - interpolate(vin_c, isc, -5e-3)) / 10e-3
    transconductance = uniform(vin_c, isc, vin_c[0], vin_c[-1], 301)

    # output capacitance and second pole from the open-loop response
    ac5 = read_columns(os.path.join(folder, "ota_ac5.txt"), 3)
    ac15 = read_columns(os.path.join(folder, "ota_ac15.txt"), 2)
    frequency = [row[0] for row in ac5]
    probe = 20e3
    h5 = interpolate(frequency, [row[1] for row in ac5], probe)
    h15 = interpolate([row[0] for row in ac15], [row[1] for row in ac15], probe)
    gm_ac = 2 * math.pi * probe * 10e-12 / (1 / h15 - 1 / h5)
    gm_held = need(values, "gm_held")[0]
    total5 = gm_held / (2 * math.pi * probe * h5)
    total15 = gm_held / (2 * math.pi * probe * h15)
    gate = interpolate(frequency, [abs(row[3]) for row in ac5], 100e3) / (2 * math.pi * 100e3)

    # Cfb loads the outputs with its far plate held
    feedback = loads["cfb"]
    cota = total5 - 5e-12 - loads["cw_out"] - loads["cw_fb"] - feedback
    if cota <= 0:
        raise ModelError(f"OTA output capacitance {cota} is not positive")

    # second pole from the phase at unity gain, less the dominant pole
    magnitude = [row[1] for row in ac5]
    unity = None
    for index in range(1, len(magnitude)):
        if magnitude[index - 1] >= 1 > magnitude[index]:
            share = math.log(magnitude[index - 1]) / math.log(magnitude[index - 1] / magnitude[index])
            unity = frequency[index - 1] * (frequency[index] / frequency[index - 1]) ** share
            break
    if unity is None:
        raise ModelError("the open-loop gain does not cross unity")
    phase = interpolate(frequency, [row[2] for row in ac5], unity)
    excess = -phase - 90.0
    excess -= 360.0 * round(excess / 360.0)
    excess = min(max(excess, 1.0), 80.0)
    pole2 = unity / math.tan(math.radians(excess))

    return {
        "gm": gm, "gm_ac": gm_ac, "gm_held": gm_held, "a0": a0, "cota": cota, "cgate": gate,
        "total5": total5, "total15": total15, "unity": unity, "pole2": pole2,
        "swing_low": swing_low, "swing_high": swing_high,
    }, {"ota_isc": transconductance, "ota_vin": inverse}


def servo_parameters(folder):
    tables = {}
    for setting in ("fast", "slow"):
        rows = read_columns(os.path.join(folder, f"rint_{setting}.txt"), 2)
        volts = [row[1] for row in rows]
        amps = [row[2] for row in rows]
        tables[f"rint_{setting}"] = uniform(volts, amps, volts[0], volts[-1], len(volts))

    # summing node against the charge on Cint: q / Cint = s - T(s)
    rows = read_columns(os.path.join(folder, "servo_transfer.txt"), 2)
    summing = [row[1] for row in rows]
    output = [row[2] for row in rows]
    zero = interpolate([-value for value in output], summing, 0.0)
    summing = [value - zero for value in summing]
    charge = [s - o for s, o in zip(summing, output)]
    kept_q, kept_s = monotonic(charge, summing)
    tables["servo_sum"] = uniform(kept_q, kept_s, kept_q[0], kept_q[-1], 601)
    middle = len(summing) // 2
    gain = -(output[middle + 1] - output[middle - 1]) / (summing[middle + 1] - summing[middle - 1])
    return {"servo_gain": gain, "servo_swing_high": max(output), "servo_swing_low": min(output)}, tables


def write_params(path, scalars, tables):
    with open(path, "w") as handle:
        for name, value in scalars.items():
            handle.write(f"{name} {value:.9e}\n")
        for name, (start, step, points) in tables.items():
            handle.write(f"table {name} {start:.9e} {step:.9e} {len(points)}\n")
            for value in points:
                handle.write(f"{value:.9e}\n")


def read_params(path):
    """Reader of the parameter file, with the model's own checks"""
    scalars, tables = {}, {}
    with open(path) as handle:
        lines = [line.split() for line in handle if line.strip() and not line.lstrip().startswith("#")]
    index = 0
    while index < len(lines):
        fields = lines[index]
        if fields[0] == "table":
            if len(fields) != 5:
                raise ModelError(f"line {index + 1}: bad table header")
            count = int(fields[4])
            points = [float(row[0]) for row in lines[index + 1:index + 1 + count] if len(row) == 1]
            if len(points) != count:
                raise ModelError(f"table {fields[1]}: {len(points)} of {count} points")
            tables[fields[1]] = (float(fields[2]), float(fields[3]), points)
            index += count + 1
        else:
            if len(fields) != 2:
                raise ModelError(f"line {index + 1}: expected a name and a value")
            scalars[fields[0]] = float(fields[1])
            index += 1
    return scalars, tables


def stale_parameters(committed, scalars, tables, tolerance=0.01):
    """Names whose committed value differs from this run's by more than the tolerance

    A scalar is compared relative to the larger magnitude; a table by its
    header and by each point against its largest magnitude.
    """
    old_scalars, old_tables = read_params(committed)
    stale = []
    for name in sorted(set(old_scalars) | set(scalars)):
        if name not in old_scalars or name not in scalars:
            stale.append(name)
            continue
        old, new = old_scalars[name], scalars[name]
        if abs(old - new) > tolerance * max(abs(old), abs(new)):
            stale.append(name)
    for name in sorted(set(old_tables) | set(tables)):
        if name not in old_tables or name not in tables:
            stale.append(name)
            continue
        (old_start, old_step, old_points), (start, step, points) = old_tables[name], tables[name]
        span = max(max(abs(value) for value in points), max(abs(value) for value in old_points))
        if (len(old_points) != len(points)
                or abs(old_start - start) > tolerance * max(abs(old_start), abs(start))
                or abs(old_step - step) > tolerance * max(abs(old_step), abs(step))
                or any(abs(a - b) > tolerance * span for a, b in zip(old_points, points))):
            stale.append(name)
    return stale


def slope_at_zero(table):
    start, step, points = table
    middle = round(-start / step)
    if not 0 < middle < len(points) - 1:
        raise ModelError("a table does not span zero")
    return (points[middle + 1] - points[middle - 1]) / (2 * step)


def values_table(corner, scalars, tables, ota, servo):
    """reStructuredText table of the parameters at one corner, for doc/model.rst"""
    pf = 1e12
    rows = [
        ("cin, cfb, chp, cint, cres",
         ", ".join(f"{scalars[name] * pf:.2f}" for name in ("cin", "cfb", "chp", "cint", "cres")) + " pF",
         "the netlists' own instances (xcinp, xcfbp, xchpp, xcip, xcrp) in a 1 kHz .ac at the corner"),
        ("cp", f"{scalars['cp'] * pf:.3f} pF",
         "OTA gate capacitance from the open-loop .ac at 100 kHz, plus the route estimate at vg "
         "of ``netlist/ccia.sp``"),
        ("cload, cw_fb, cw_c", f"{scalars['cload'] * pf:.3f}, {scalars['cw_fb'] * pf:.3f}, "
         f"{scalars['cw_c'] * pf:.3f} pF",
         "the bench's 5 pF load and the route estimates of ``netlist/ccia.sp``"),
        ("cota", f"{scalars['cota'] * pf:.3f} pF",
         f"OTA output node: the load that the open-loop gain at 20 kHz shows for the transconductance "
         f"with the outputs held at VDD/2 ({ota['gm_held'] * 1e6:.1f} uS), less the loads that the "
         f"model holds on its own"),
        ("ota_isc table", f"gm {ota['gm'] * 1e6:.1f} uS, "
         f"{max(abs(value) for value in tables['ota_isc'][2]) * 1e6:.2f} uA at the limit",
         "short-circuit output current against the gate voltage, outputs held at VDD/2, static phase 1"),
        ("ota_vin table", f"A0 {ota['a0']:.0f}, swing {ota['swing_low']:.2f} to {ota['swing_high']:.2f} V",
         "the core's DC transfer in an inverting gain of 10 through gigaohm resistors, gate voltage "
         "against output"),
        ("pole2", f"{scalars['pole2'] / 1e6:.1f} MHz",
         f"phase of the open-loop response at its unity-gain frequency ({ota['unity'] / 1e6:.2f} MHz), "
         f"less the dominant pole's 90 degrees"),
        ("g_rfb", f"{scalars['g_rfb'] * 1e12:.1f} pS ({1e-9 / scalars['g_rfb']:.1f} GOhm)",
         "pseudo_resistor with its own bias block, +-10 mV about VCM"),
        ("rint_fast, rint_slow tables", f"{slope_at_zero(tables['rint_fast']) * 1e9:.2f} nS and "
         f"{slope_at_zero(tables['rint_slow']) * 1e9:.3f} nS at 0 V",
         "one side of Rint swept over +-0.3 V at each itune, as ``bench/blocks/rint_sweep.sp``"),
        ("servo_sum table", f"gain {servo['servo_gain']:.0f}, swing {servo['servo_swing_low']:.2f} "
         f"to {servo['servo_swing_high']:.2f} V",
         "the servo amplifier alone, biased by the bias block, differential DC sweep"),
        ("r_iso, r_hold", f"{scalars['r_iso'] / 1e3:.1f} kOhm, {scalars['r_hold'] / 1e3:.2f} kOhm",
         "the isolation resistor of ``netlist/servo.sp``, and the hold switches of the whole servo, "
         "held, swept +-10 mV about VCM"),
        ("noise_density", f"{scalars['noise_density'] * 1e9:.2f} nV/rtHz",
         "input-referred density over 45 to 55 kHz of ccia in static phase 1 (.noise)"),
        ("step", "20, 10 or 2.5 ns", "set for each run"),
    ]
    lines = [f".. Generated by scripts/model_bench.py from the model bench at {corner} "
             f"(make model-params); do not edit.", "", ".. list-table::", "   :header-rows: 1", "",
             "   * - Parameter", f"     - {corner}", "     - Source"]
    for name, value, source in rows:
        lines += [f"   * - {name}", f"     - {value}", f"     - {source}"]
    return "\n".join(lines) + "\n"


# Model runs

def compile_model(folder):
    binary = os.path.join(folder, "ccia_model.vvp")
    command = ["iverilog", "-g2012", "-o", binary,
               os.path.join(ROOT, "model/ccia_model.sv"), os.path.join(ROOT, "model/ccia_model_tb.sv")]
    result = subprocess.run(command, capture_output=True, text=True)
    if result.returncode != 0:
        raise ModelError(f"iverilog failed: {result.stderr.strip()}")
    return binary


def run_model(binary, folder, name, scalars, tables, **settings):
    """One Icarus run in its own folder, with the parameter file at that run's step"""
    place = os.path.join(folder, f"model_{name}")
    os.makedirs(place, exist_ok=True)
    step = STEP_NS[name]
    write_params(os.path.join(place, "params.txt"), dict(scalars, step=step * 1e-9), tables)
    arguments = [f"+{key}={value}" for key, value in settings.items()] + [f"+tick={step:g}"]
    print(f"model: Icarus run {name}: " + " ".join(arguments), flush=True)
    log = os.path.join(place, "run.log")
    with open(log, "w") as handle:
        result = subprocess.run(["vvp", "-n", binary, "+out=out.txt", *arguments],
                                cwd=place, stdout=handle, stderr=subprocess.STDOUT)
    with open(log) as handle:
        text = handle.read()
    if result.returncode != 0 or "FATAL" in text or "ERROR" in text:
        raise ModelError(f"model run {name} failed, see {log}")
    return os.path.join(place, "out.txt")


def transistor_figures(corner):
    with open(os.path.join(ROOT, "model/transistors.toml"), "rb") as handle:
        figures = tomllib.load(handle)
    if corner not in figures:
        raise ModelError(f"model/transistors.toml has no corner {corner}")
    return figures[corner]


def window(path, start, stop):
    rows = [row for row in sine_fit.read_table(path) if start <= row[0] <= stop]
    if len(rows) < 100:
        raise ModelError(f"{path}: {len(rows)} samples between {start} and {stop} s")
    return [row[0] for row in rows], [row[1] - row[2] for row in rows]


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--top", action="store_true",
                        help="also run the whole-circuit stimulus (or set MODEL_COMPARE=1)")
    args = parser.parse_args(argv)
    top = args.top or os.environ.get("MODEL_COMPARE") == "1"
    folder = os.environ.get("SIGNOFF_DIR", ".")
    try:
        env = {"header": os.environ["SIGNOFF_HEADER"], "netlist": os.environ["SIGNOFF_NETLIST"]}
        vdd = float(os.environ["SIGNOFF_VDD"])
    except (KeyError, ValueError) as error:
        print(f"model_bench: signoff's environment is missing: {error}", file=sys.stderr)
        return 1
    with open(os.path.join(folder, ".spiceinit"), "w") as handle:
        handle.write(SPICEINIT)
    try:
        # block simulations
        ota = run_spice("model_ota", ota_deck(env), folder)
        servo = run_spice("model_servo", servo_deck(env), folder)
        run_spice("model_rint", rint_deck(env), folder)
        gain = run_spice("model_gain", gain_deck(env, 1), folder)
        transistor_gain = need(gain, "gain_db")[0]

        # parameters
        loads = dict(zip(CAPACITORS, need(ota, *CAPACITORS)))
        loads.update({name: wire_value(instance) for name, instance in WIRES.items()})
        ota_values, tables = ota_parameters(folder, ota, loads)
        servo_values, servo_tables = servo_parameters(folder)
        tables.update(servo_tables)
        scalars = {
            "step": STEP_NS["large"] * 1e-9, "vdd": vdd,
            "cin": loads["cin"], "cfb": loads["cfb"], "chp": loads["chp"],
            "cp": ota_values["cgate"] + loads["cw_vg"],
            "cota": ota_values["cota"], "cload": 5e-12 + loads["cw_out"],
            "cw_fb": loads["cw_fb"], "cw_c": loads["cw_c"],
            "cres": loads["cres"], "cint": loads["cint"],
            "g_rfb": need(servo, "g_rfb")[0],
            "r_iso": need(ota, "r_iso")[0], "r_hold": need(servo, "r_hold")[0],
            "pole2": ota_values["pole2"],
            "noise_density": need(gain, "noise_density")[0],
        }
        for name, value in scalars.items():
            if not math.isfinite(value) or value <= 0:
                raise ModelError(f"parameter {name} = {value} is not positive")
        print(f"model: gm {ota_values['gm'] * 1e6:.1f} uS (held {ota_values['gm_held'] * 1e6:.1f}, "
              f"two loads {ota_values['gm_ac'] * 1e6:.1f}), load at 20 kHz {ota_values['total5'] * 1e12:.2f} "
              f"and {ota_values['total15'] * 1e12:.2f} pF, "
              f"A0 {ota_values['a0']:.0f}, Cota {ota_values['cota'] * 1e12:.3f} pF, "
              f"Cgate {ota_values['cgate'] * 1e12:.3f} pF, unity {ota_values['unity'] / 1e6:.2f} MHz, "
              f"pole2 {ota_values['pole2'] / 1e6:.1f} MHz, swing {ota_values['swing_low']:.3f} "
              f"to {ota_values['swing_high']:.3f} V", flush=True)
        print(f"model: servo gain {servo_values['servo_gain']:.0f}, swing "
              f"{servo_values['servo_swing_low']:.3f} to {servo_values['servo_swing_high']:.3f} V, "
              f"Rfb {1e-9 / scalars['g_rfb']:.2f} GOhm", flush=True)

        # parameters for the documents and the logic's testbench
        corner = os.environ.get("SIGNOFF_CORNER", "tt")
        with open(os.path.join(folder, "model_values.rst"), "w") as handle:
            handle.write(values_table(corner, scalars, tables, ota_values, servo_values))
        if corner == "tt":
            stale = stale_parameters(os.path.join(ROOT, COMMITTED_PARAMS), scalars, tables)
            print(f"model: parameters of {COMMITTED_PARAMS} that differ by more than 1%: "
                  f"{', '.join(stale) or 'none'}", flush=True)
            print(f"params_stale = {len(stale)}")

        # model runs
        binary = compile_model(folder)
        small = run_model(binary, folder, "gain", scalars, tables, mode="static", vdd=vdd,
                          vpk=0.5e-3, vdc=0, stop=2.1e6, every=SAMPLE_NS)
        times, values = window(small, 0.1e-3, 2.1e-3)
        coefficients, _ = sine_fit.fit(times, values, 1e3)
        model_gain = 20 * math.log10(math.hypot(coefficients[0], coefficients[1]) / 1e-3)

        # large signal through the benches' own itune handover
        profile, start = handover_profile()
        handover = os.path.join(folder, "handover.txt")
        with open(handover, "w") as handle:
            handle.writelines(f"{time:.9e} {current:.9e}\n" for time, current in profile)
        large = run_model(binary, folder, "large", scalars, tables, mode="chop", vdd=vdd,
                          vpk=20e-3, vdc=0.1, stop=(start + 2e-3) * 1e9, every=SAMPLE_NS,
                          handover=handover)
        times, values = window(large, start, start + 2e-3)
        amplitudes = sine_fit.harmonics(times, values, 1e3, 5)
        distortion = sine_fit.distortion(amplitudes)

        print(f"transistor_gain_db = {transistor_gain:.4f}")
        print(f"gain_db = {model_gain:.4f}")
        print(f"gain_error_db = {abs(model_gain - transistor_gain):.4f}")
        print(f"large_gain_db = {20 * math.log10(amplitudes[0] / 40e-3):.4f}")
        print(f"thd_db = {distortion['thd_db']:.2f}")
        print(f"hd2_db = {distortion['hd2_db']:.2f}")
        print(f"hd3_db = {distortion['hd3_db']:.2f}")

        if top:
            dead = transistor_figures(os.environ.get("SIGNOFF_CORNER", "tt"))["dead_ns"]
            table = run_model(binary, folder, "top", scalars, tables, mode="top", vdd=vdd,
                              vpk=5e-3, vdc=0, stop=1.1e6, every=STEP_NS["top"], tdead=dead)
            code = sine_fit.main([table, "--prefix", "top_"])
            if code != 0:
                raise ModelError("the top stimulus could not be fitted")
    except (OSError, ValueError, ModelError, sine_fit.TableError) as error:
        print(f"model_bench: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
