import numpy as np

from measure.sim import (F_REF, LOGIC_EDGE_PS, T_REF_PS, bias_nodesets, bias_with_loads, bus, dco_bits, in_background,
                         logic_source, oscillator, supplies, trim_sources)
from measure.waveform import MeasureError, crossings, read_wrdata


def channel_plan(channel):
    """Integer part, base p and fraction of N = 23.80 + channel / 100."""
    total = 2380 + channel
    return total // 100, total // 100 - 16, total % 100


# DCO AROUND ITS BAND

# The tank's operating point is balanced, so a 10 fC kick across it starts the oscillation.
KICK = "ikick {prefix}lp {prefix}ln pwl(0 0 1p 1m 11p 1m 12p 0)"

def stepped_bits(settings, hold_ps, start_ps, vdd):
    """PWL sources that hold each (coarse, track, fine) setting for hold_ps, with logic edges."""
    names = bus("coarse", 5) + bus("track", 16) + bus("fine", 64)
    levels = {name: [] for name in names}
    for coarse, track, fine in settings:
        bits = dco_bits(coarse, track, fine)
        for name in names:
            levels[name].append(vdd * bits[name])
    lines = []
    for name in names:
        points = [f"0 {levels[name][0]}"]
        for index in range(1, len(settings)):
            edge = start_ps + index * hold_ps
            points += [f"{edge}p {levels[name][index - 1]}", f"{edge + LOGIC_EDGE_PS}p {levels[name][index]}"]
        lines.append(f"v_{name} {name}_d vss pwl({' '.join(points)})\nr_{name} {name}_d {name} 1k")
    return "\n".join(lines)


def dco_frequencies(sim, settings, hold_ps, measure_ps, tag, start_ps=6000.0, kick=KICK):
    """Tank frequency at each setting, held in turn in one transient of the DCO with its bias and loads.

    ck_div drives a 5 fF capacitor for the divider's input (its self-biased buffer keeps that
    load off the tank).
    """
    corner = sim.corner
    stop_ps = start_ps + len(settings) * hold_ps
    body = f"""
{supplies(corner)}
{bias_with_loads("dtc", "tdc")}
{oscillator()}
xck_div_load ck_div vss cap_cmim w=1.8u l=1.8u
{stepped_bits(settings, hold_ps, start_ps, corner.vdd)}
{sim.bias_ic()}
{kick.format(prefix="")}
.tran 8p {stop_ps}p 0 8p
.control
run
let tank = v(lp) - v(ln)
wrdata tank.dat tank
.endc
"""
    folder = sim.run(f"dco_{tag}", body, timeout_minutes=10)
    time_s, (tank,) = read_wrdata(folder / "tank.dat", 1)
    rises = crossings(time_s, tank, 0.0, "rise")
    frequencies = []
    for index in range(len(settings)):
        end = 1e-12 * (start_ps + (index + 1) * hold_ps)
        window = rises[(rises > end - 1e-12 * measure_ps) & (rises < end)]
        if window.size < 3:
            raise MeasureError(f"dco_{tag}: the tank does not oscillate at setting {settings[index]}")
        # period from a straight-line fit of the crossing times
        slope = np.polyfit(np.arange(window.size), window, 1)[0]
        frequencies.append(1.0 / slope)
    return np.array(frequencies)


def resonances(frequency, voltage_real, voltage_imag):
    """Frequencies where the imaginary part of the tank's admittance crosses zero, from an AC
    response of the tank voltage to a unit current."""
    admittance = 1.0 / (np.asarray(voltage_real) + 1j * np.asarray(voltage_imag))
    imag = admittance.imag
    index = np.nonzero(np.sign(imag[:-1]) != np.sign(imag[1:]))[0]
    f0, f1 = frequency[index], frequency[index + 1]
    return f0 - imag[index] * (f1 - f0) / (imag[index + 1] - imag[index])


def dco_resonances(sim, coarse_codes, track=8, fine=32, tag="dco_bands"):
    """Small-signal resonance of the tank at each coarse code, one AC run at each operating point.

    The bands are set at the operating point, where every bank switch finds its on or off
    state through its DC path, so the table costs seconds where a transient per band costs
    a minute.
    """
    corner = sim.corner
    names = bus("coarse", 5) + bus("track", 16) + bus("fine", 64)
    first = dco_bits(coarse_codes[0], track, fine)
    sources = "\n".join(logic_source(f"b_{name}", name, first[name], corner) for name in names)
    steps = []
    for index, coarse in enumerate(coarse_codes):
        bits = dco_bits(coarse, track, fine)
        steps += [f"alter vb_{name} dc = {corner.vdd * bits[name]}" for name in bus("coarse", 5)]
        steps += ["ac lin 61 1.9g 3.1g", "let tank = v(lp) - v(ln)",
                  f"wrdata band{index}.dat real(tank) imag(tank)", "destroy"]
    body = f"""
{supplies(corner)}
{bias_with_loads("dtc", "tdc")}
{oscillator()}
xck_div_load ck_div vss cap_cmim w=1.8u l=1.8u
{sources}
itank lp ln dc 0 ac 1
{bias_nodesets(sim.settled_bias())}
.control
{chr(10).join(steps)}
.endc
"""
    folder = sim.run(tag, body, timeout_minutes=10)
    table = []
    for index, coarse in enumerate(coarse_codes):
        frequency, (real, imag) = read_wrdata(folder / f"band{index}.dat", 2)
        found = resonances(frequency, real, imag)
        if found.size != 1:
            raise MeasureError(f"{tag}: {found.size} resonances at coarse {coarse}")
        table.append(found[0])
    return np.array(table)


# A 100 fC kick brings the swing to its steady level within 8 ns, where 10 fC takes 10 ns, and the
# frequency climbs 1.8% with the swing.
FIT_KICK = "ikick {prefix}lp {prefix}ln pwl(0 0 1p 10m 11p 10m 12p 0)"
# The swing lifts the oscillation about 1% above the small-signal resonance at tt.
SWING_RATIO = 1.01


def bands_by_distance(table_hz, ratio, target_hz):
    """Coarse codes ordered by how near their resonance, scaled by the measured swing ratio, lies
    to the target."""
    table_hz = np.asarray(table_hz, dtype=float)
    if table_hz.size != 32 or not np.all(np.isfinite(table_hz)):
        raise MeasureError(f"band table holds {table_hz.size} usable bands, 32 needed")
    return [int(code) for code in np.argsort(np.abs(table_hz * ratio - target_hz), kind="stable")]


def nearest_band(table_hz, ratio, target_hz):
    """Coarse code whose resonance, scaled by the measured swing ratio, lies nearest the target."""
    return bands_by_distance(table_hz, ratio, target_hz)[0]


def tracking_preset(centre_hz, track_hz, target_hz):
    """Tracking count that brings the band nearest the target, with the fine bank at mid-scale."""
    if not track_hz < 0:
        raise MeasureError(f"tracking step {track_hz:.4g} Hz does not lower the frequency")
    return int(np.clip(8 + round((target_hz - centre_hz) / track_hz), 0, 16))


def band_reaches(band_hz, track_hz, target_hz):
    """Whether a band, measured at tracking count 8, reaches the target with a tracking count of
    1 to 15, which leaves the start run's retune a unit either way."""
    return 0.5 <= 8 + (target_hz - band_hz) / track_hz <= 15.5


def band_table(sim):
    """Resonance of every coarse band, the two halves of the table in runs side by side.

    Each AC run solves its own operating point, so the halves read the same resonances as one
    run of all 32 bands (to the last digit of every band's response at ff).
    """
    waiting_upper = in_background(sim, lambda sim: dco_resonances(sim, list(range(16, 32)), tag="dco_bands1"))
    lower = dco_resonances(sim, list(range(16)), tag="dco_bands0")
    return np.concatenate([lower, waiting_upper()])


def band_steps(sim, coarse, tag):
    """Frequencies at mid-scale, at both fine ends and one tracking unit up, in one transient."""
    settings = [(coarse, 8, 32), (coarse, 8, 0), (coarse, 8, 64), (coarse, 9, 32)]
    return dco_frequencies(sim, settings, 2500.0, 2000.0, tag, start_ps=8000.0, kick=FIT_KICK)


def fit_dco(sim, target_hz, keep_reachable=False, table=None):
    """Coarse band, tracking preset and the fine and tracking steps for a target frequency.

    The AC table of every band picks the band, and a transient at that band gives its
    oscillating frequency and steps. The measured ratio of the two then rescales the table,
    and a second transient follows only where the rescaled table prefers another band. With
    keep_reachable the first band stays wherever its tracking bank reaches the target, which
    saves that transient: adjacent bands overlap by about 30%, and a start run retunes the
    presets from its own frequency in either case.

    The second transient takes as long as the first, so the band next nearest in the table runs
    beside the first at once, and a later transient runs only where the rescaled table prefers
    a third band. In the last whole run the second band taken, by the ten-cycle run at ff and
    by the settling run at ss, was that one.
    """
    if table is None:
        table = band_table(sim)
    coarse, spare = bands_by_distance(table, SWING_RATIO, target_hz)[:2]
    waiting_spare = in_background(sim, lambda sim: band_steps(sim, spare, "steps1"))
    measured = {coarse: (band_steps(sim, coarse, "steps0"), "dco_steps0")}

    # A failed spare fails the fit only where its band is taken.
    try:
        measured[spare] = (waiting_spare(), "dco_steps1")
    except MeasureError as error:
        measured[spare] = (error, "dco_steps1")
    for attempt in range(2):
        if coarse not in measured:
            measured[coarse] = (band_steps(sim, coarse, "steps2"), "dco_steps2")
        frequencies, transient = measured[coarse]
        if isinstance(frequencies, MeasureError):
            raise frequencies
        band_hz, low_fine, high_fine, next_track = frequencies
        track_hz = next_track - band_hz
        if not track_hz < 0:
            raise MeasureError(f"tracking step {track_hz:.4g} Hz does not lower the frequency")
        best = nearest_band(table, band_hz / table[coarse], target_hz)
        if attempt or best == coarse or (keep_reachable and band_reaches(band_hz, track_hz, target_hz)):
            break
        coarse = best
    print(f"# DCO fit: coarse {coarse} from {transient}, bands {', '.join(str(code) for code in measured)} run")
    fine_hz = (high_fine - low_fine) / 64
    if not fine_hz < 0:
        raise MeasureError(f"fine step {fine_hz:.4g} Hz does not lower the frequency")
    track = tracking_preset(band_hz, track_hz, target_hz)
    return dict(coarse=coarse, track=track, band_hz=band_hz, centre_hz=band_hz + (track - 8) * track_hz,
                fine_hz=fine_hz, track_hz=track_hz, table_hz=table, fine_lower_hz=(band_hz - low_fine) / 32,
                fine_upper_hz=(high_fine - band_hz) / 32, transient=transient)


# STEP CONTROL OF THE DTC AND SETTLING DECKS
# The DTC's comparator and the TDC's starved cells cross their thresholds on slow ramps through
# nodes of a few fF, whose charge lies under the truncation error's floor, so only the step limit
# resolves them. At 200 ps the DTC's delay came out 14 ps long with 5 ps of scatter from cycle to
# cycle (50 ps short with 27 ps outliers at a relative tolerance of 3e-3), and at 50 ps it lies
# within 3 ps of a 20 ps run and repeats within 0.1 ps. A voltage tolerance of 0.1 mV saves 7% of
# the iterations and moves no delay by more than 0.03 ps.
#
# ngspice lowers trap's truncation tolerance to 1 whenever an XSPICE device is present, which
# nearly doubled the deck's time points, and "set xtrtol" before the run sets it back. The few-fF
# nodes then need a charge tolerance near 1e-15 C. Over 17 reference cycles, trtol 9 with
# 2e-15 C gave the words of a run at a 20 ps step, 1e-16 C and trtol 1, with every ref_d edge
# within -2.9 to +2.1 ps of it, at 390 time points a cycle against 1900 (trtol 7 with 1e-15 C
# took 530 and 29000 iterations against 23000). The default charge tolerance read the first
# words 13 11 11 against 9 9 9, a relative tolerance of 2e-3 read 11 9 9, trtol 12 misread the
# tenth comparison by one count, and a 200 ps step with 1e-16 C put the ref_d edge up to 18 ps
# early.
SETTLE_MAX_STEP_PS = 50.0
SETTLE_OPTIONS = ".option vntol=1e-4 chgtol=2e-15"
SETTLE_CONTROL = "set xtrtol=9"


# DTC AT THE CHANNEL'S CODES

def dtc_delays(sim, codes, trim=4, tag="dtc_codes"):
    """Delay from ref to ref_d at each code, one code a reference cycle, and the mid-swing time
    of reference edge 1 (ps). ref_d drives a 5 fF capacitor for the TDC's input, which keeps
    this run short."""
    steps = []
    for bit in range(8):
        pwl = []
        for cycle, code in enumerate(codes):
            level = sim.corner.vdd * ((code >> bit) & 1)
            start = 2000 + cycle * T_REF_PS + 1000
            pwl += [f"{start}p {pwl[-1].split()[1] if pwl else level}", f"{start + LOGIC_EDGE_PS}p {level}"]
        steps.append(f"vcode{bit} code{bit}_d vss pwl({' '.join(pwl)})\nrcode{bit} code{bit}_d code{bit} 1k")
    stop = 2000 + (len(codes) + 1) * T_REF_PS
    body = f"""
{supplies(sim.corner)}
{bias_with_loads("dco", "tdc")}
xdtc vdd vss ref ib_dtc vref {' '.join(bus('code', 8))} trim2 trim1 trim0 ref_d dtc
{trim_sources(sim.corner, trim)}
{chr(10).join(steps)}
xref_d_load ref_d vss cap_cmim w=1.8u l=1.8u
{sim.bias_ic()}
{SETTLE_OPTIONS}
.save v(ref) v(ref_d)
.tran {SETTLE_MAX_STEP_PS:g}p {stop}p 0 {SETTLE_MAX_STEP_PS:g}p
.control
run
wrdata dtc.dat v(ref) v(ref_d)
.endc
"""
    folder = sim.run(tag, body, timeout_minutes=10)
    time_s, (ref, ref_d) = read_wrdata(folder / "dtc.dat", 2)
    level = sim.corner.vdd / 2
    ref_rises = crossings(time_s, ref, level, "rise")
    out_rises = crossings(time_s, ref_d, level, "rise")
    delays = []
    for cycle in range(1, len(codes) + 1):
        edge = ref_rises[cycle]
        after = out_rises[(out_rises > edge) & (out_rises < edge + 3e-9)]
        if after.size != 1:
            raise MeasureError(f"{tag}: no single ref_d edge after reference edge {cycle}")
        delays.append(after[0] - edge)
    first_edge_ps = np.mean(1e12 * ref_rises[:len(codes) + 1] - T_REF_PS * np.arange(len(codes) + 1))
    return np.array(delays), first_edge_ps


# DTC TRIM AND LOOP PLAN

FULL_SCALE_TARGET_S = 500e-12


def nearest_trim(full_scale_s, trim=4):
    """Trim whose full scale lies nearest the target, from the full scale at one trim.

    The ramp current is 16.8 + 1.4 trim units of the input current, and the full scale
    follows its inverse.
    """
    if not full_scale_s > 0:
        raise MeasureError(f"DTC full scale {full_scale_s:.4g} s is not positive")
    scales = full_scale_s * (16.8 + 1.4 * trim) / (16.8 + 1.4 * np.arange(8))
    return int(np.argmin(np.abs(scales - FULL_SCALE_TARGET_S)))


# The DTC's delay at code 0 still rose from 1198 to 1212 ps over its first four edges after the
# operating point at ss, and a gain read from codes 0 and 255 on the first two edges put K 4.4%
# off the deck's own, which kept the settling run out of lock. The gain is read from a line
# through ten edges over the code range after eight warm-up edges, and code 0 opens and closes
# the line's edges to show what drift is left.
DTC_WARMUP_CODES = (0, 128) * 4
DTC_LINE_CODES = (0, 255, 32, 224, 64, 192, 96, 160, 128, 0)


def dtc_line(delays):
    """Delay at code 0, step a code and drift figures from the delays of one DTC run over
    DTC_WARMUP_CODES then DTC_LINE_CODES."""
    codes = np.array(DTC_WARMUP_CODES + DTC_LINE_CODES)
    delays = np.asarray(delays, dtype=float)
    if delays.size != codes.size:
        raise MeasureError(f"DTC run gave {delays.size} delays for {codes.size} edges")
    line = slice(len(DTC_WARMUP_CODES), None)
    lsb, tau0 = np.polyfit(codes[line], delays[line], 1)
    residue = delays[line] - (tau0 + lsb * codes[line])
    zero = delays[codes == 0]
    line_zero = delays[line][codes[line] == 0]
    return dict(tau0=tau0, lsb=lsb, code0=zero, line_drift=line_zero[-1] - line_zero[0],
                residue_rms=float(np.sqrt(np.mean(residue ** 2))))


def settled_dtc(sim, trim, tag):
    delays, first_edge_ps = dtc_delays(sim, list(DTC_WARMUP_CODES + DTC_LINE_CODES), trim, tag=tag)
    line = dtc_line(delays)
    print(f"# {tag}: trim {trim}, code-0 delay on its edges " + " ".join(f"{1e12 * value:.1f}" for value in line["code0"])
          + f" ps, full scale {255e12 * line['lsb']:.1f} ps from a line through edges {len(DTC_WARMUP_CODES) + 1} to "
          f"{len(DTC_WARMUP_CODES) + len(DTC_LINE_CODES)} (rms residue {1e12 * line['residue_rms']:.2f} ps, "
          f"code-0 drift over them {1e12 * line['line_drift']:+.2f} ps)")
    return dict(line, trim=trim, first_edge_ps=first_edge_ps, tag=tag)


def trimmed_dtc(sim, choose_trim=True):
    """DTC trim, its delay at code 0 and step a code, and the run that measured them.

    With choose_trim the DTC's trim is set for the full scale nearest 500 ps, as the dtc bench
    trims it. Without it the DTC keeps trim 4.
    """
    dtc = settled_dtc(sim, 4, "dtc_codes")
    if choose_trim and nearest_trim(255 * dtc["lsb"]) != 4:
        dtc = settled_dtc(sim, nearest_trim(255 * dtc["lsb"]), "dtc_trimmed")
    return dtc


def channel_target_hz(channel):
    integer_part, _, fraction = channel_plan(channel)
    return (integer_part + fraction / 100) * F_REF


def loop_plan(channel, dco, dtc):
    """Preset codes and DTC gain for a channel, from the DCO fit and the DTC's delays. The loop
    gains are the controller's own."""
    _, p, _ = channel_plan(channel)
    target = channel_target_hz(channel)
    fine = int(np.clip(round(32 + (target - dco["centre_hz"]) / dco["fine_hz"]), 0, 64))
    tau0, lsb, trim = dtc["tau0"], dtc["lsb"], dtc["trim"]
    k_gain = int(round(256 / target / lsb))
    if not 0 < k_gain < 1 << 16:
        raise MeasureError(f"DTC gain {k_gain / 256:.1f} codes a DCO period does not fit the 8.8 register "
                           f"(full scale {255e12 * lsb:.0f} ps at trim {trim})")
    code_k = min(255, int(np.floor(k_gain / 256 + 0.5)))
    return dict(channel=channel, p=p, target=target, dco=dco, fine=fine, trim=trim, lsb=lsb, tau0=tau0,
                tau_k=tau0 + code_k * lsb, k_gain=k_gain, reference_first_ps=dtc["first_edge_ps"],
                dtc_drift=dtc["line_drift"])


def prepare(sim, channel, choose_trim=False):
    """Preset codes and DTC gain for a channel, from the corner's own transistor runs.

    The DTC runs go beside the AC band table, so that no more than two runs share the machine
    when the DCO fit's two transients run.
    """
    sim.settled_bias()
    waiting_dtc = in_background(sim, lambda sim: trimmed_dtc(sim, choose_trim))
    table = dco_resonances(sim, list(range(32)))
    dtc = waiting_dtc()
    return loop_plan(channel, fit_dco(sim, channel_target_hz(channel), table=table), dtc)
