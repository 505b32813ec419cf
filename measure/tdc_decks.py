"""Deck text of the tdc bench: the TDC between copies of its neighbours' output stages."""

import numpy as np

STAGES = 15
HOLD = 2                 # comparisons inside the restart hold
FIRST_PS = 5000.0        # first comparison, after restart falls at 2 ns
RESTART_PS = 2000.0
SAMPLE_PS = 3000.0       # outputs read this long after the later edge
CK_PERIOD_PS = 420.0     # DCO near 2.38 GHz
CK_EDGE_PS = 50.0
CK_BURST = 1             # whole ck periods ahead of the timed edge
COMPARATOR_EDGE_PS = 100.0
M0_DELAY_PS = 120.0      # m0 follows a ck edge through one TSPC gate
M0_EDGE_PS = 60.0
TIME_STEP_PS = 200.0

# NEIGHBOUR COPIES
# The DTC's output stage and the divider's retiming flop, copied device for device, with the wires
# and gate loads that ref_d and div_o carry in the loop.

NEIGHBOURS = """
* DTC OUTPUT STAGE
* Copied from the DTC's comparator output (Xout1, Xfiredb, Xout2, Xout3 and their wires). comp_en is
* held high, so ref_d falls with fired_n instead of with ref.
.subckt tdc_bench_dtc_out vdd vss fired_n comp_en ref_d
Xout1 fired fired_n vdd vss sg13g2_inv_1
Xfiredb fired_b fired vdd vss sg13g2_inv_1
Xout2 out_n fired comp_en vdd vss sg13g2_nand2_2
Xout3 ref_d out_n vdd vss sg13g2_inv_4
Cwfired_n fired_n vss 1f  $ wire
Cwfired fired vss 1f  $ wire
Cwfired_b fired_b vss 1f  $ wire
Cwout_n out_n vss 1f  $ wire
Cwref_d ref_d vss 2f  $ wire
.ends tdc_bench_dtc_out

* DIVIDER RETIMING
* Copied from the divider: the clock inverter xck2, the retiming flop xrt (tspc_buf_out, wn=0.8u
* wo=2.4u) and its output inverter xrt1 (invr, wn=1.5u wp=5u), with their wires. The device lines of
* the nested subcircuits are repeated here with their widths filled in.
.subckt tdc_bench_retime vdd vss ckb d div_o rst
* xck2, inv wn=3u
xckp cki ckb vdd vdd sg13_lv_pmos w=4.5u l=0.13u ng=1 as=1.53p ad=1.53p ps=9.68u pd=9.68u
xckn cki ckb vss vss sg13_lv_nmos w=3u l=0.13u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u
ccki cki vss 2f $ wire
xck_load cki vss cap_cmim w=4.1u l=4.1u $ the divider's other flop clocks on cki, about 25 fF
* xrt, tspc_buf_out wn=0.8u wo=2.4u
xp2 n1 d vdd vdd sg13_lv_pmos w=1.6u l=0.13u ng=1 as=0.544p ad=0.544p ps=3.88u pd=3.88u
xp1 x cki n1 vdd sg13_lv_pmos w=1.6u l=0.13u ng=1 as=0.544p ad=0.544p ps=3.88u pd=3.88u
xn1 x d vss vss sg13_lv_nmos w=0.8u l=0.13u ng=1 as=0.272p ad=0.272p ps=2.28u pd=2.28u
xp4 n3 rst vdd vdd sg13_lv_pmos w=2.4u l=0.13u ng=1 as=0.816p ad=0.816p ps=5.48u pd=5.48u
xp5 y cki n3 vdd sg13_lv_pmos w=2.4u l=0.13u ng=1 as=0.816p ad=0.816p ps=5.48u pd=5.48u
xn3 y x n4 vss sg13_lv_nmos w=4.8u l=0.13u ng=1 as=1.632p ad=1.632p ps=10.28u pd=10.28u
xn4 n4 cki vss vss sg13_lv_nmos w=4.8u l=0.13u ng=1 as=1.632p ad=1.632p ps=10.28u pd=10.28u
xn5 y rst vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xp6 rtb y vdd vdd sg13_lv_pmos w=1.6u l=0.13u ng=1 as=0.544p ad=0.544p ps=3.88u pd=3.88u
xn6 rtb y n5 vss sg13_lv_nmos w=2.4u l=0.13u ng=1 as=0.816p ad=0.816p ps=5.48u pd=5.48u
xn7 n5 cki vss vss sg13_lv_nmos w=2.4u l=0.13u ng=1 as=0.816p ad=0.816p ps=5.48u pd=5.48u
cx x vss 0.2f $ wire
cy y vss 0.2f $ wire
cq rtb vss 0.3f $ wire
crtb rtb vss 0.4f $ wire
* xrt1, invr wn=1.5u wp=5u
xop div_o rtb vdd vdd sg13_lv_pmos w=5u l=0.13u ng=1 as=1.7p ad=1.7p ps=10.68u pd=10.68u
xon div_o rtb vss vss sg13_lv_nmos w=1.5u l=0.13u ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u
cdiv div_o vss 2f $ wire
.ends tdc_bench_retime

* LOADS OF REF_D AND DIV_O
* The divider's gates on ref_d (xrefb, inv wn=0.3u, and xgo, nand2 wn=0.8u with hold1b high) and
* on div_o (the word register clock xwk1, nor2 wn=0.6u with hold2 low), and the top level's wires.
.subckt tdc_bench_loads vdd vss ref_d div_o
xrefb_p refb ref_d vdd vdd sg13_lv_pmos w=0.45u l=0.13u ng=1 as=0.153p ad=0.153p ps=1.58u pd=1.58u
xrefb_n refb ref_d vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
crefb refb vss 0.4f $ wire
xgo_p1 go ref_d vdd vdd sg13_lv_pmos w=1.2u l=0.13u ng=1 as=0.408p ad=0.408p ps=3.08u pd=3.08u
xgo_p2 go vdd vdd vdd sg13_lv_pmos w=1.2u l=0.13u ng=1 as=0.408p ad=0.408p ps=3.08u pd=3.08u
xgo_n1 go ref_d ngo vss sg13_lv_nmos w=1.6u l=0.13u ng=1 as=0.544p ad=0.544p ps=3.88u pd=3.88u
xgo_n2 ngo vdd vss vss sg13_lv_nmos w=1.6u l=0.13u ng=1 as=0.544p ad=0.544p ps=3.88u pd=3.88u
cgo go vss 0.4f $ wire
cw_ref_d ref_d vss 5f
xwk_p1 nwk div_o vdd vdd sg13_lv_pmos w=1.8u l=0.13u ng=1 as=0.612p ad=0.612p ps=4.28u pd=4.28u
xwk_p2 wckb vss nwk vdd sg13_lv_pmos w=1.8u l=0.13u ng=1 as=0.612p ad=0.612p ps=4.28u pd=4.28u
xwk_n1 wckb div_o vss vss sg13_lv_nmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
xwk_n2 wckb vss vss vss sg13_lv_nmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
cwckb wckb vss 1f $ wire
cw_div_o div_o vss 10f
.ends tdc_bench_loads
"""


def pwl(points):
    """PWL value list from (time_ps, level) corners, which must not go back in time."""
    times = [time for time, _ in points]
    if any(later <= earlier for earlier, later in zip(times, times[1:])):
        raise ValueError("PWL corners overlap; comparisons are too close for the edges")
    words = [f"{time:.3f}p {level:.4g}" for time, level in points]
    lines, line = [], []
    for word in words:
        line.append(word)
        if len(line) == 8:
            lines.append(" ".join(line))
            line = []
    if line:
        lines.append(" ".join(line))
    return "pwl(" + "\n+ ".join(lines) + ")"


def edge_corners(edges, start_level, edge_ps):
    """Corners of a logic waveform from (mid-swing time_ps, new level) edges in time order."""
    corners, level = [(0.0, start_level)], start_level
    for time, new in edges:
        corners += [(time - edge_ps / 2, level), (time + edge_ps / 2, new)]
        level = new
    return corners


def comparison_times(count, period_ps):
    return FIRST_PS + period_ps * np.arange(count)


def ref_source(ref_times, width_ps, vdd):
    """fired_n falls at each comparison, so ref_d rises, and comes back after width_ps."""
    edges = []
    for time in ref_times:
        edges += [(time, 0.0), (time + width_ps, vdd)]
    return (f"vfired fired_src vss {pwl(edge_corners(edges, vdd, COMPARATOR_EDGE_PS))}\n"
            f"rfired fired_src fired_n 1k")


def div_sources(div_times, vdd):
    """A burst of ck edges ending at each timed edge, so the flop runs as in the divider, and
    m0 high for the one ck period before it. ckb rests low between bursts (cki high), where
    every node of the flop is driven or harmless if it leaks."""
    clock, m0 = [], []
    for time in div_times:
        for index in range(-CK_BURST, 2):
            rise = time + index * CK_PERIOD_PS
            clock += [(rise - CK_PERIOD_PS / 2, vdd), (rise, 0.0)]
        m0 += [(time - CK_PERIOD_PS + M0_DELAY_PS, vdd), (time + M0_DELAY_PS, 0.0)]
    return (f"vckb ckb_src vss {pwl(edge_corners(clock, 0.0, CK_EDGE_PS))}\n"
            f"rckb ckb_src ckb 1k\n"
            f"vm0 m0_src vss {pwl(edge_corners(m0, 0.0, M0_EDGE_PS))}\n"
            f"rm0 m0_src m0 1k")


def outputs():
    return [f"q{k}" for k in range(STAGES - 1, -1, -1)] + ["sign"]


def deck(vdd, bias_lines, bias_ic, ref_times, div_times, period_ps):
    """Transient of the TDC, its bias and its neighbours' copies, started from the settled bias."""
    stop_ps = max(ref_times[-1], div_times[-1]) + SAMPLE_PS + 500.0
    width_ps = min(period_ps / 2, period_ps - 2500.0)
    names = outputs()
    loads = "\n".join(f"xl_{name} {name} vss cap_cmim w=1u l=1u" for name in names)
    return f"""
{NEIGHBOURS}
* SUPPLY, REFERENCE AND BIAS
{bias_lines}
vib_sense ib_tdc ib_tdc_in 0
xvref_load vss vref vss vss sg13_lv_nmos w=2u l=1u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ DTC regulator gate
cw_ref ref vss 20f
cw_ib_dtc ib_dtc vss 10f
cw_ib_dco ib_dco vss 10f
cw_ib_tdc ib_tdc_in vss 10f
cw_vref vref vss 10f

* RESTART
vrestart restart_src vss pwl(0 {vdd} {RESTART_PS - 20}p {vdd} {RESTART_PS + 20}p 0)
rrestart restart_src restart 1k

* REF_D FROM THE DTC OUTPUT STAGE
{ref_source(ref_times, width_ps, vdd)}
vcomp_en comp_en_src vss {vdd}
rcomp_en comp_en_src comp_en 1k
xdtc_out vdd vss fired_n comp_en ref_d tdc_bench_dtc_out

* DIV_O FROM THE DIVIDER RETIMING FLOP
{div_sources(div_times, vdd)}
vrst_div rst_src vss 0
rrst_div rst_src rst_div 1k
xretime vdd vss ckb m0 div_o rst_div tdc_bench_retime

xloads vdd vss ref_d div_o tdc_bench_loads

* DEVICE UNDER TEST
xdut vdd vss ref_d div_o ib_tdc_in {' '.join(names)} restart tdc

* CAPTURE FLOP INPUTS
{loads}

{bias_ic}
* the flop's rest state, whose dynamic nodes have no DC value
.ic v(xretime.x)={vdd} v(xretime.y)=0 v(xretime.rtb)={vdd}
.option trtol=1
.tran {TIME_STEP_PS:g}p {stop_ps:.0f}p
.control
save i(vib_sense) v(ref_d) v(div_o) v(ib_tdc_in) v(xdut.nbias) {' '.join(f'v({name})' for name in names)}
run
rusage time totiter traniter tranpoints
wrdata tdc_inputs.dat v(ref_d) v(div_o)
wrdata tdc_bias.dat v(ib_tdc_in) v(xdut.nbias) i(vib_sense)
linearize {' '.join(f'v({name})' for name in names)}
wrdata tdc_outputs.dat {' '.join(f'v({name})' for name in names)}
.endc
"""
