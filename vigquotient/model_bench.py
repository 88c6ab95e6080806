# ============================================================================
# model_bench.py  block benches, model fit and comparison
# ============================================================================
import math
import os
import re
import sys
from dataclasses import replace

import numpy as np

from vigquotient import measure, spice, squarer
from vigquotient.measure import FULL_SCALE, MeasureError
from vigquotient.model import Adder, Divider, SquarerLaw, error_pct_fs, ideal, offset_sigma
from vigquotient.staircase import STEADY, levels, moved_nodeset, power_up_nodeset, static_sweep, trim_search

AGREEMENT_DIVISORS = [round(0.3 + 0.0625 * step, 4) for step in range(9)]
AGREEMENT_DIVIDENDS = (-0.3, 0.3)
GRID_DIVISORS = [round(0.30 + 0.05 * step, 2) for step in range(11)]
GRID_DIVIDENDS = (-0.3, -0.15, 0.0, 0.15, 0.3)
GRID_TEMPERATURES = (-40, 27, 125)
GRID_SUPPLIES = (3.0, 3.6)

# Pelgrom coefficients of the sg13_hv devices, threshold only (mV um)
THRESHOLD_MATCHING = {"nmos": 7.0, "pmos": 4.5}


# ----------------------------------------------------------------------------
# Threshold reference, in place
# ----------------------------------------------------------------------------
# The reference is measured inside the powered divider, where its unit
# squarer, shunt and VS load are the real ones. The block deck then sweeps a
# bare squarer at that VS and drain level for the threshold that every
# overdrive counts from.
IN_PLACE_BODY = """
.control
op
let gate = v(xdut.vtg)
let source = v(xdut.vs)
let dividend_gate = v(vcp)
let drain = (v(xdut.xcore.sum_p) + v(xdut.xcore.sum_n)) / 2
echo reference_point $&gate $&source $&dividend_gate $&drain
.endc
"""


IN_PLACE_POINT = (0.5, 0.0)


def in_place(header, netlist, folder, tag, code):
    """VTG, VS, VCP at V_C = 0 and the squarers' drain level, in the powered divider, and its nodeset."""
    parameters = levels(vb=IN_PLACE_POINT[0], vc=IN_PLACE_POINT[1], code=code)
    nodeset = power_up_nodeset(header, netlist, folder, f"reference_power_up_{tag}", parameters)
    log = spice.run(spice.divider_deck("threshold reference in place", header, netlist, parameters,
                                       nodeset + IN_PLACE_BODY, static=STEADY), folder, f"reference_{tag}")
    (gate, source, dividend_gate, drain), = spice.points(log, "reference_point", 4)
    return {"vtg": gate, "vs": source, "vcp": dividend_gate, "drain": drain}, nodeset


# ----------------------------------------------------------------------------
# Block benches
# ----------------------------------------------------------------------------
# One deck a grid point: squarer laws at VS, the mirror diodes, pool X with
# the lift, pools A and B on squarer loads, the buffer, and the core with
# its gates held and N driven.
BLOCK_DECK = """block benches of the model
.param vs_level  = {vs}
.param vtg_level = {vtg}
.param drain     = {drain}
.param dividend  = {dividend}
.param vcm_level = 1.5

vdd        vdd        0  {{vdd}}

* squarers, bare and as in the core
vgate      gate       0  1.2
vsource    source     0  {{vs_level}}
vdrain_b   drain_b    0  {{drain}}
vdrain_d   drain_d    0  {{drain}}
vdrain_c   drain_c    0  {{drain}}
vdrain_l   drain_l    0  {{drain}}
xbare      drain_b    gate  source   0  sg13_hv_nmos w=6u l=10u
xdiv_1     drain_d    gate  div_1    0  sg13_hv_nmos w=3u l=10u
xdiv_2     drain_d    gate  div_2    0  sg13_hv_nmos w=3u l=10u
xrdiv_1    div_1      source 0 rppd w=2u l=32u
xrdiv_2    div_2      source 0 rppd w=2u l=32u
xdvd_1     drain_c    gate  dvd_1    0  sg13_hv_nmos w=2.85u l=10u
xdvd_2     drain_c    gate  dvd_2    0  sg13_hv_nmos w=2.85u l=10u
xrdvd_1    dvd_1      source 0 rppd w=2u l=33.7u
xrdvd_2    dvd_2      source 0 rppd w=2u l=33.7u
{segments}

* mirror diodes on one swept current
vmirror    mirror     0  10
gmirror_p  diode_p    0  mirror 0 1u
gmirror_n  vdd        diode_n mirror 0 1u
xmirror_p  diode_p    diode_p vdd vdd sg13_hv_pmos w=16u l=4u
xmirror_n  diode_n    diode_n 0   0   sg13_hv_nmos w=4u  l=8u

* lift and pool X
itg_bias   vdd ib_lift dc 10u
ipx_bias   vdd ib_px   dc 10u
vdivisor   divisor    0  0.5
vtg        tg         0  {{vtg_level}}
bbp        bp         0  v = {{vcm_level}} + v(divisor) / 2
bbn        bn         0  v = {{vcm_level}} - v(divisor) / 2
xlift      tg bn tg_lifted bn_lifted ib_lift vdd 0 vq_lift
xpool_x    x x bp tg_lifted bn_lifted 0 ib_px ibg_x ibg_x vdd 0 vq_pool
cwire_x    x 0 30f

* pools A and B on squarer loads, tails on the unit's K
ipa_bias   vdd ib_pa   dc 15u
ipb_bias   vdd ib_pb   dc 15u
vcmc       cmc        0  {{vtg_level + 0.3}}
xkbias     cmc source tail_k vdd 0 vq_kbias
vx         xin        0  {{vtg_level + 0.5}}
vcm        vcm        0  {{vcm_level}}
vn         n          0  {{vcm_level}}
xpool_a    ga ga xin vcm n ga ib_pa ibg_a tail_k vdd 0 vq_pool
xpool_b    gb gb xin n vcm gb ib_pb ibg_b tail_k vdd 0 vq_pool
xload_a1   drain_l ga load_a1 0 sg13_hv_nmos w=3u l=10u
xload_a2   drain_l ga load_a2 0 sg13_hv_nmos w=3u l=10u
xrload_a1  load_a1 source 0 rppd w=2u l=32u
xrload_a2  load_a2 source 0 rppd w=2u l=32u
xload_b1   drain_l gb load_b1 0 sg13_hv_nmos w=3u l=10u
xload_b2   drain_l gb load_b2 0 sg13_hv_nmos w=3u l=10u
xrload_b1  load_b1 source 0 rppd w=2u l=32u
xrload_b2  load_b2 source 0 rppd w=2u l=32u
cwire_a    ga 0 30f
cwire_b    gb 0 30f

* buffer into 2 pF
ibuf_bias  vdd ib_buf  dc 10u
vbuf_in    buf_in     0  dc {{vcm_level}} ac 1
xbuffer    buf_in buf_out buf_out ib_buf vdd 0 vq_buffer
cbuf_load  buf_out 0 2p

* core with its gates held and N driven
icore_bias vdd ib_core dc 10u
vcore_vcp  core_vcp   0  {{vtg_level + dividend}}
vcore_vcn  core_vcn   0  {{vtg_level + dividend}}
vcore_ga   core_ga    0  {{vtg_level + 0.5}}
vcore_gb   core_gb    0  {{vtg_level + 0.5}}
vcore_vs   core_vs    0  {{vs_level}}
vhold      core_n     0  dc {{vcm_level}} ac 1
{trim}
xcore core_vcp core_vcn core_ga core_gb core_n core_vs trim3 trim2 trim1 trim0 ib_core vdd 0 vq_core

.control
op
let buffer_offset = v(buf_out) - v(buf_in)
let node_current = i(vhold)
echo block_point $&buffer_offset $&node_current

ac lin 3 100k 300k
let admittance = -i(vhold)
wrdata {tag}_core.txt admittance

ac dec 20 10k 1g
let follower = v(buf_out) / v(buf_in)
wrdata {tag}_buffer.txt follower

dc vgate 0.6 2.4 0.002
let bare = -i(vdrain_b)
let divisor = -i(vdrain_d)
let dividend = -i(vdrain_c)
wrdata {tag}_laws.txt bare divisor dividend

dc vmirror 1 40 0.5
let source_gate = v(vdd) - v(diode_p)
let gate_source = v(diode_n)
wrdata {tag}_mirrors.txt source_gate gate_source

dc vdivisor 0.3 0.8 0.05
let error_x = v(x) - v(tg) - v(divisor)
wrdata {tag}_pool_x.txt error_x

dc vn 1.35 1.65 0.025
let error_a = v(ga) - v(xin) - (v(vcm) - v(n))
let error_b = v(gb) - v(xin) - (v(n) - v(vcm))
wrdata {tag}_pools.txt error_a error_b
.endc
.end
"""

SEGMENT_WIDTHS = (0.48, 0.96, 1.92, 3.84)


def segment_lines():
    """The dividend squarer's trim segments, each behind its switch."""
    lines = []
    for bit, width in enumerate(SEGMENT_WIDTHS):
        lines.append(f"xseg_{bit}    drain_c    gate  seg_{bit}  0  sg13_hv_nmos w={width}u l=80u")
        lines.append(f"xswitch_{bit} seg_{bit}  trim{bit} source 0 sg13_hv_nmos w=1u l=0.5u")
    return "\n".join(lines)


def trim_lines(code):
    if not 0 <= code <= 15:
        raise MeasureError(f"trim code {code} is outside 0 to 15")
    return "\n".join(f"vtrim{bit}     trim{bit}      0  {'{vdd}' if code >> bit & 1 else '0'}" for bit in range(4))


def block_benches(header, netlist, folder, tag, point, code):
    deck = BLOCK_DECK.format(vs=point["vs"], vtg=point["vtg"], drain=point["drain"],
                             dividend=point["vcp"] - point["vtg"], segments=segment_lines(),
                             trim=trim_lines(code), tag=tag)
    deck = deck.replace(".control", header + "\n" + netlist + "\n.control", 1)
    log = spice.run(deck, folder, f"blocks_{tag}")
    (buffer_offset, node_current), = spice.points(log, "block_point", 2)
    return {"buffer_offset": buffer_offset, "node_current": node_current,
            "core": measure.read_table(folder / f"{tag}_core.txt", 3),
            "buffer": measure.read_table(folder / f"{tag}_buffer.txt", 3),
            "laws": measure.read_table(folder / f"{tag}_laws.txt", 6),
            "mirrors": measure.read_table(folder / f"{tag}_mirrors.txt", 4),
            "pool_x": measure.read_table(folder / f"{tag}_pool_x.txt", 2),
            "pools": measure.read_table(folder / f"{tag}_pools.txt", 4)}


# ----------------------------------------------------------------------------
# Fit
# ----------------------------------------------------------------------------

def fit_adder(difference, error):
    gain_error, offset = np.polyfit(np.asarray(difference, float), np.asarray(error, float), 1)
    return Adder(offset=float(offset), gain_error=float(gain_error))


def fit_divider(point, blocks):
    """The model's parameters from the in-place reference and the block benches."""
    laws = blocks["laws"]
    gate = laws[:, 0]
    threshold = squarer.threshold(gate, laws[:, 1])
    overdrive = gate - threshold
    divisor = SquarerLaw.fit(overdrive, laws[:, 3])
    dividend = SquarerLaw.fit(overdrive, laws[:, 5])

    core = blocks["core"]
    frequency, admittance = core[:, 0], core[:, 1] + 1j * core[:, 2]
    capacitance = float(np.mean(admittance.imag / (2 * math.pi * frequency)))
    conductance = float(np.mean(admittance.real))
    if capacitance <= 0:
        raise MeasureError(f"node N reads {capacitance:.3g} F")

    pool_x = blocks["pool_x"]
    pools = blocks["pools"]
    # pool A sees P - M = VCM - N, pool B N - VCM
    return Divider(divisor=divisor, dividend=dividend,
                   threshold_offset=point["vtg"] - threshold,
                   reference=point["vcp"] - point["vtg"],
                   pool_x=fit_adder(pool_x[:, 0], pool_x[:, 1]),
                   pool_a=fit_adder(1.5 - pools[:, 0], pools[:, 1]),
                   pool_b=fit_adder(pools[:, 0] - 1.5, pools[:, 3]),
                   buffer_offset=blocks["buffer_offset"], node_capacitance=capacitance,
                   node_conductance=conductance, node_current=blocks["node_current"],
                   buffer_response=tuple(map(tuple, blocks["buffer"])))


def transconductance_ratio(current, voltage, at):
    """gm/I of a diode at the given current, from its swept I-V."""
    slope = np.gradient(np.asarray(current, float), np.asarray(voltage, float))
    return float(np.interp(at, current, slope) / at)


def device_size(path, instance):
    """W and L in um, and the device type, of one instance line in a schematic."""
    for line in (spice.ROOT / path).read_text().splitlines():
        words = line.split()
        if words and words[0] == instance:
            width = re.search(r"\bw=([\d.]+)u", line)
            length = re.search(r"\bl=([\d.]+)u", line)
            kind = "pmos" if "sg13_hv_pmos" in line else "nmos" if "sg13_hv_nmos" in line else None
            if not (width and length and kind):
                raise MeasureError(f"{path}: {instance} has no MOS size")
            return float(width[1]), float(length[1]), kind
    raise MeasureError(f"{path}: no instance {instance}")


def pair_sigma(path, *instances):
    """Sigma of the threshold difference of a matched pair, each side the named devices in parallel."""
    sizes = [device_size(path, name) for name in instances]
    if len({kind for _, _, kind in sizes}) != 1:
        raise MeasureError(f"{path}: {', '.join(instances)} mix device types")
    area = sum(width * length for width, length, _ in sizes)
    return math.sqrt(2) * THRESHOLD_MATCHING[sizes[0][2]] * 1e-3 / math.sqrt(area)


def offset_terms(model, blocks):
    """Mismatch terms at V_C = 0 and V_B = 0.5 V: (name, sigma, gain to V_o)."""
    step = 1e-4
    base = model.output(0.5, 0.0)
    gain = lambda changed: (changed.output(0.5, 0.0) - base) / step

    branch = float(model.divisor.current(0.5 + model.threshold_offset)
                   + model.dividend.current(model.reference + model.threshold_offset))
    mirrors = blocks["mirrors"]
    current = mirrors[:, 0] * 1e-6
    pmos_ratio = transconductance_ratio(current, mirrors[:, 1], branch)
    nmos_ratio = transconductance_ratio(current, mirrors[:, 3], branch)
    mirror_gain = gain(replace(model, mirror_error=step))
    core = "circuits/vq_core.sp"
    return [
        ("divisor pair", pair_sigma(core, "xdivisor_a1", "xdivisor_a2"),
         gain(replace(model, pool_a=replace(model.pool_a, offset=model.pool_a.offset + step)))),
        ("dividend pair", pair_sigma(core, "xdividend_p1", "xdividend_p2"),
         gain(replace(model, dividend_skew=step))),
        ("sum mirror", pair_sigma(core, "xpos_in") * pmos_ratio, mirror_gain),
        ("difference mirror", pair_sigma(core, "xneg_in") * pmos_ratio, mirror_gain),
        ("turn-around", pair_sigma(core, "xturn_in") * nmos_ratio, mirror_gain),
        # each pool balances two input pairs
        ("pool A", math.sqrt(2) * pair_sigma("circuits/vq_pool.sp", "xn_in"),
         gain(replace(model, pool_a=replace(model.pool_a, offset=model.pool_a.offset + step)))),
        ("pool B", math.sqrt(2) * pair_sigma("circuits/vq_pool.sp", "xn_in"),
         gain(replace(model, pool_b=replace(model.pool_b, offset=model.pool_b.offset + step)))),
        ("buffer", pair_sigma("circuits/vq_buffer.sp", "xp_inp"), 1.0),
    ]


# ----------------------------------------------------------------------------
# Noise
# ----------------------------------------------------------------------------
# ngspice's .noise of the whole divider at V_B = 0.3 V, where the gain from
# the inputs is highest. It is a small-signal estimate about one operating
# point.
NOISE_BODY = """
.control
alter vcontrol_vc acmag = 1
noise v(vout, vcm) vcontrol_vc dec 20 100 100meg
setplot noise1
wrdata noise.txt onoise_spectrum
.endc
"""


def output_noise(header, netlist, folder, code, pole, nodeset):
    """Output noise density and rms at V_B = 0.3 V, from that point's nodeset."""
    parameters = levels(vb=0.3, vc=0.0, code=code)
    spice.run(spice.divider_deck("output noise", header, netlist, parameters, nodeset + NOISE_BODY,
                                 static=STEADY), folder, "noise")
    table = measure.read_table(folder / "noise.txt", 2)
    return noise_figures(table[:, 0], table[:, 1], pole)


def noise_figures(frequency, density, bandwidth, spot=10e3):
    """Density at the spot frequency (V/rtHz) and the rms integrated up to the bandwidth (V)."""
    frequency = np.asarray(frequency, float)
    density = np.asarray(density, float)
    if frequency.size < 2 or np.any(np.diff(frequency) <= 0) or np.any(density < 0):
        raise MeasureError("noise needs rising frequencies and densities of zero or more")
    if not frequency[0] <= spot <= bandwidth <= frequency[-1]:
        raise MeasureError(f"noise spectrum {frequency[0]:.3g} to {frequency[-1]:.3g} Hz misses "
                           f"{spot:.3g} or {bandwidth:.3g} Hz")
    keep = frequency <= bandwidth
    band = np.append(frequency[keep], bandwidth)
    power = np.append(density[keep], np.interp(bandwidth, frequency, density)) ** 2
    return float(np.interp(spot, frequency, density)), float(math.sqrt(np.sum((power[1:] + power[:-1]) / 2 * np.diff(band))))


# ----------------------------------------------------------------------------
# Bench
# ----------------------------------------------------------------------------

def grid_points():
    corner_temperature = float(os.environ.get("SIGNOFF_TEMP", "nan"))
    corner_supply = float(os.environ.get("SIGNOFF_VDD", "nan"))
    if not (math.isfinite(corner_temperature) and math.isfinite(corner_supply)):
        raise MeasureError("SIGNOFF_TEMP and SIGNOFF_VDD must give the corner")
    points = [(temperature, supply) for temperature in GRID_TEMPERATURES for supply in GRID_SUPPLIES]
    own = (corner_temperature, corner_supply)
    if own not in points:
        points.append(own)
    return points, own


def worst_error(models):
    """Worst |V_o - 0.15 V_C/V_B| in % FS over the grid: (error, point, V_B, V_C)."""
    if not models:
        raise MeasureError("no fitted model")
    worst = None
    for point, model in models.items():
        for divisor in GRID_DIVISORS:
            for dividend in GRID_DIVIDENDS:
                error = abs(model.output(divisor, dividend) - float(ideal(divisor, dividend))) / FULL_SCALE * 100
                if worst is None or error > worst[0]:
                    worst = (error, point, divisor, dividend)
    return worst


def model_bench():
    header, netlist, folder = spice.environment()
    points, own = grid_points()
    code, _ = trim_search(header, netlist, folder)

    models = {}
    blocks_at = {}
    for temperature, supply in points:
        tag = f"t{temperature:+.0f}_v{supply:.1f}".replace("+", "p").replace("-", "m").replace(".", "p")
        conditions = spice.at_conditions(header, temp=temperature, vdd=supply)
        point, nodeset = in_place(conditions, netlist, folder, tag, code)
        if (temperature, supply) == own:
            own_nodeset = nodeset
        blocks_at[(temperature, supply)] = block_benches(conditions, netlist, folder, tag, point, code)
        models[(temperature, supply)] = fit_divider(point, blocks_at[(temperature, supply)])

    # transistors at the corner's own point
    staircase_points = [(divisor, dividend, code, 0.0)
                        for dividend in AGREEMENT_DIVIDENDS for divisor in AGREEMENT_DIVISORS]
    # Walked from the own point's power-up, whose level is the sweep's first
    start = (*IN_PLACE_POINT, code, 0.0)
    transistors = static_sweep(header, netlist, folder, "agreement", own_nodeset, [start] + staircase_points)[1:]
    own_model = models[own]
    predicted = np.array([own_model.output(divisor, dividend) for divisor, dividend, _, _ in staircase_points])
    agreement = error_pct_fs(predicted, transistors)
    with open(folder / "model_points.txt", "w") as table:
        for (divisor, dividend, _, _), transistor, model_output in zip(staircase_points, transistors, predicted):
            table.write(f"{divisor:.4f} {dividend:.3f} {transistor:.6e} {model_output:.6e}\n")

    # model over the whole grid
    worst = worst_error(models)

    pole = own_model.pole_hz(0.3)
    bandwidth = own_model.bandwidth_hz(0.3)
    noise_nodeset = moved_nodeset(header, netlist, folder, "noise_move", own_nodeset, start, (0.3, 0.0, code, 0.0))
    density, rms = output_noise(header, netlist, folder, code, bandwidth, noise_nodeset)
    sigma = offset_sigma(offset_terms(own_model, blocks_at[own]))
    error, (temperature, supply), divisor, dividend = worst
    print(f"trim_code = {code}")
    print(f"agree_pct_fs = {agreement:.3f}")
    print(f"error_pct_fs = {error:.3f}")
    print(f"error_worst_temp = {temperature:.0f}")
    print(f"error_worst_vdd = {supply:.1f}")
    print(f"error_worst_vb = {divisor:.2f}")
    print(f"error_worst_vc = {dividend:.2f}")
    print(f"threshold_offset_mv = {own_model.threshold_offset * 1000:.3f}")
    print(f"k_ua_v2 = {own_model.divisor.k * 1e6:.3f}")
    print(f"pole_low_vb_mhz = {pole / 1e6:.4f}")
    print(f"f3db_low_vb_mhz = {bandwidth / 1e6:.4f}")
    print(f"node_capacitance_pf = {own_model.node_capacitance * 1e12:.4f}")
    print(f"offset_sigma_mv = {sigma * 1000:.3f}")
    print(f"noise_density_nv = {density * 1e9:.2f}")
    print(f"noise_rms_uv = {rms * 1e6:.2f}")


if __name__ == "__main__":
    sys.exit(spice.command(model_bench, sys.argv[1:]))
