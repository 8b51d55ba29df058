"""Behavioural model of the channel, fitted from block simulations at one corner and checked at 1 fC."""

import math
import os
import subprocess
import sys
from pathlib import Path

import numpy as np
from scipy.optimize import least_squares, nnls

from metsdd.measure import ELECTRON, MeasureError, i0_from_levels, operating_point_fallback
from metsdd.post import injected_pulse
from metsdd.spicedata import DataError, read_columns, read_complex, read_figures

ROOT = Path(__file__).resolve().parent.parent
SOURCE = ROOT / "model" / "metsdd.va"
DECKS = ROOT / "benches" / "model"
DETECTOR_F = 200e-15

# fit bands
OPEN_LOOP_BAND = (10.0, 30e6)
CAPACITANCE_BAND = (30e3, 300e3)
FEEDBACK_BAND = (1e3, 20e6)
SHAPER_BAND = (1e3, 3e6)
NOISE_BAND = (1e3, 10e6)

# The OTA's DC gain lies far above what the shaper's transfer can resolve, so it is fixed.
OTA_DC_GAIN = 1e5


class SimulationError(RuntimeError):
    """ngspice failed, or its log shows a result that cannot be trusted."""


# running ngspice


def compile_model(folder):
    target = folder / "metsdd.osdi"
    result = subprocess.run(["openvaf", str(SOURCE), "-o", str(target)], capture_output=True, text=True)
    (folder / "openvaf.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0 or not target.is_file():
        raise SimulationError(f"openvaf failed on {SOURCE}; see {folder / 'openvaf.log'}")
    return target


def write_spiceinit(folder, osdi=None):
    """The kit's compact models, the project root as source path, one thread and the model if any."""
    pdk = os.environ.get("PDK_ROOT")
    if not pdk:
        raise SimulationError("PDK_ROOT is not set")
    kit = sorted((Path(pdk) / "ihp-sg13g2" / "libs.tech" / "ngspice" / "osdi").glob("*.osdi"))
    if not kit:
        raise SimulationError(f"no compiled kit models under {pdk}")
    lines = ["set num_threads=1", "set ng_nomodcheck", "set norefvalue", "set numdgt=10"]
    lines += [f"osdi {path}" for path in kit]
    lines += [f"osdi {osdi}"] if osdi else []
    lines += [f"setcs sourcepath = ( $sourcepath '{ROOT}' )"]
    (folder / ".spiceinit").write_text("\n".join(lines) + "\n")


def range_parameter():
    """The peaking range of this variant as a .param line, or none for the decks' default (tsel = 0).

    signoff puts the variant's tsel in the header, but the decks' own default comes later and would
    win, so the line goes at the end of the deck."""
    tsel = os.environ.get("SIGNOFF_TSEL")
    return [] if tsel is None else [f".param tsel = {float(tsel):g}"]


def compose(template, includes, extra=""):
    """A deck from a template in benches/model, its title line first, then the includes."""
    lines = (DECKS / template).read_text().splitlines()
    head = [f".include {path}" for path in includes]
    return "\n".join([lines[0], *head, extra, *lines[1:], *range_parameter(), ".end", ""])


def run_deck(folder, name, text, init=None):
    deck = folder / f"{name}.sp"
    deck.write_text(text)
    log = folder / f"{name}.log"
    environment = dict(os.environ, SPICE_USERINIT_DIR=str(Path(init or folder).resolve()))
    with log.open("w") as handle:
        result = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, stdout=handle,
                                stderr=subprocess.STDOUT, env=environment)
    text = log.read_text(errors="replace")
    if result.returncode != 0:
        raise SimulationError(f"{deck.name}: ngspice ended with {result.returncode}; see {log}")
    check_log(deck.name, text)
    return text


def check_log(name, text):
    """Fail a run whose log shows an error, an aborted analysis or a fallen-back operating point."""
    fallback = operating_point_fallback(text)
    if fallback is not None:
        raise SimulationError(f"{name}: the operating point was not found ('{fallback}')")
    for line in text.splitlines():
        lowered = line.strip().lower()
        if lowered.startswith("error") or "aborted" in lowered or "simulation interrupted" in lowered:
            raise SimulationError(f"{name}: '{line.strip()}'")


# fits


def band(f, limits):
    return (f >= limits[0]) & (f <= limits[1])


def complex_fit(model, start, f, data):
    """Least squares on the log of the ratio model / data, so gain and phase weigh alike."""

    def residual(log_params):
        ratio = np.log(model(np.exp(log_params), 2j * np.pi * f) / data)
        return np.concatenate([ratio.real, np.angle(np.exp(1j * ratio.imag))])

    result = least_squares(residual, np.log(start), method="lm", max_nfev=4000)
    if not result.success:
        raise MeasureError(f"fit did not converge: {result.message}")
    worst = float(np.max(np.abs(residual(result.x))))
    return np.exp(result.x), worst


def open_loop_gain(params, s):
    a0, w1, w2 = params
    return a0 / ((1 + s / w1) * (1 + s / w2))


def fit_open_loop(f, gain):
    """a0 and two poles (Hz) of the amplifier's open-loop gain, from a complex response."""
    f, gain = np.asarray(f, dtype=float), np.asarray(gain, dtype=complex)
    use = band(f, OPEN_LOOP_BAND)
    if use.sum() < 10:
        raise MeasureError("fit_open_loop: fewer than 10 points in the band")
    a0 = float(abs(gain[use][0]))
    below = np.nonzero(np.abs(gain[use]) < a0 / math.sqrt(2))[0]
    if below.size == 0:
        raise MeasureError("fit_open_loop: the gain never falls by 3 dB")
    w1 = 2 * np.pi * f[use][below[0]]
    params, worst = complex_fit(open_loop_gain, [a0, w1, 2 * np.pi * 50e6], f[use], gain[use])
    a0, w1, w2 = params
    w1, w2 = sorted((w1, w2))
    return {"a0": a0, "f1": w1 / (2 * np.pi), "f2": w2 / (2 * np.pi)}, worst


def capacitance(f, admittance, limits=CAPACITANCE_BAND):
    """Median of Im(Y)/omega over a band."""
    f, admittance = np.asarray(f, dtype=float), np.asarray(admittance, dtype=complex)
    use = band(f, limits)
    if use.sum() < 3:
        raise MeasureError("capacitance: fewer than 3 points in the band")
    value = float(np.median(admittance[use].imag / (2 * np.pi * f[use])))
    if not value > 0:
        raise MeasureError(f"capacitance: {value:.3g} F is not positive")
    return value


def closed_loop_transimpedance(cf, c_other, g_f, gain, s):
    """pre_out per unit current into the input, with the open-loop gain given at each s.

    c_other is every capacitance at the input but Cf's; g_f is Mf's conductance seen from pre_out.
    """
    return -1.0 / (s * c_other / gain + s * cf * (1 + 1 / gain) + g_f)


def fit_feedback(f, transimpedance, amplifier, g_f):
    """Cf and the rest of the input capacitance, from the closed loop's transimpedance.

    The open-loop gain and Mf's conductance are known. The input capacitance is not taken from the
    open-loop run, because there the coupling from the input to pre_out comes in multiplied by the gain.
    """
    f = np.asarray(f, dtype=float)
    transimpedance = np.asarray(transimpedance, dtype=complex)
    use = band(f, FEEDBACK_BAND)
    if use.sum() < 5:
        raise MeasureError("fit_feedback: fewer than 5 points in the band")
    s = 2j * np.pi * f[use]
    gain = open_loop_gain([amplifier["a0"], 2 * np.pi * amplifier["f1"], 2 * np.pi * amplifier["f2"]], s)
    cf_start = 1.0 / float(np.median(np.abs(s * transimpedance[use])))

    def model(params, _s):
        return closed_loop_transimpedance(params[0], params[1], g_f, gain, _s)

    params, worst = complex_fit(model, [cf_start, 30 * cf_start], f[use], transimpedance[use])
    return float(params[0]), float(params[1]), worst


def shaper_transfer(params, s):
    """out / pre_out of R1 and C1 into an OTA with R2 parallel to C2 around it."""
    gain, tau_1, tau_2, w_gbw, w_ota2 = params
    network = gain * s * tau_2 / ((1 + s * tau_1) * (1 + s * tau_2))
    ota = OTA_DC_GAIN / ((1 + s * OTA_DC_GAIN / w_gbw) * (1 + s / w_ota2))
    return -network / (1 + (1 + network) / ota)


def fit_shaper(f, transfer):
    """C1 / C2, R1 C1, R2 C2 and the OTA's gain-bandwidth and second pole, from out / pre_out."""
    f, transfer = np.asarray(f, dtype=float), np.asarray(transfer, dtype=complex)
    use = band(f, SHAPER_BAND)
    if use.sum() < 10:
        raise MeasureError("fit_shaper: fewer than 10 points in the band")
    start = [2.0, 0.84e-6, 0.8e-6, 2 * np.pi * 2.5e6, 2 * np.pi * 20e6]
    params, worst = complex_fit(shaper_transfer, start, f[use], transfer[use])
    gain, tau_1, tau_2, w_gbw, w_ota2 = params
    return {"gain": gain, "tau_1": tau_1, "tau_2": tau_2, "f_gbw": w_gbw / (2 * np.pi),
            "f_ota2": w_ota2 / (2 * np.pi), "a_ota": OTA_DC_GAIN}, worst


def parallel_density(ileak, i0):
    """Shot noise of the anode and of Mf at the input (A^2/Hz)."""
    return 2 * ELECTRON * ileak + 2 * ELECTRON * (ileak + 2 * i0)


def fit_series_noise(f, input_density, c_all, parallel):
    """White (V^2/Hz) and 1/f (V^2) series densities from the input-referred current density (A/rtHz).

    The series part seen as an input current is e_n * 2 pi f * C_all; the known parallel part is
    removed first. Each point is weighted by its own size, so every decade counts alike.
    """
    f = np.asarray(f, dtype=float)
    density = np.asarray(input_density, dtype=float) ** 2
    use = band(f, NOISE_BAND)
    if use.sum() < 5:
        raise MeasureError("fit_series_noise: fewer than 5 points in the band")
    omega_c = (2 * np.pi * f[use] * c_all) ** 2
    columns = np.column_stack([omega_c, omega_c / f[use]]) / density[use, None]
    target = (density[use] - parallel) / density[use]
    (white, flicker), _ = nnls(columns, target)
    if not white > 0:
        raise MeasureError("fit_series_noise: no white series noise")
    model = parallel + omega_c * (white + flicker / f[use])
    worst = float(np.max(np.abs(np.log(model / density[use])))) / 2
    return white, flicker, worst


# the model's parameters


def model_card(params, name="channel_model", **changes):
    values = dict(params, **changes)
    fields = " ".join(f"{key}={values[key]:.8g}" for key in MODEL_KEYS if key in values)
    if "preamp" in values:
        fields += f" preamp={int(values['preamp'])}"
    return f".model {name} metsdd {fields}"


def read_model_card(path):
    """Parameters of the first .model line of a file that model_card wrote."""
    path = Path(path)
    if not path.is_file():
        raise DataError(f"{path}: no such file")
    for line in path.read_text().splitlines():
        fields = line.split()
        if len(fields) > 3 and fields[0] == ".model" and fields[2] == "metsdd":
            params = {}
            for field in fields[3:]:
                key, equals, value = field.partition("=")
                try:
                    params[key] = float(value)
                except ValueError:
                    raise DataError(f"{path}: '{field}' is not a parameter") from None
                if not equals:
                    raise DataError(f"{path}: '{field}' is not a parameter")
            missing = [key for key in MODEL_KEYS if key not in params]
            if missing:
                raise DataError(f"{path}: no {', '.join(missing)}")
            return params
    raise DataError(f"{path}: no .model line")


MODEL_KEYS = ["c_det", "ileak", "cin", "cf", "a0", "f1", "f2", "v0", "i0", "n_ut", "gain", "tau_1",
              "tau_2", "f_gbw", "f_ota2", "a_ota", "out0", "sv_white", "kf_flicker"]


def fit_at_corner(corner, base):
    """Runs the model bench at one corner into base/corner; returns its folder, parameters and figures."""
    out = base / corner
    command = ["signoff", "sim", "-j", "1", "--out", str(out), "signoff/metsdd.toml", "model",
               "--corner", corner, "--samples", "0"]
    print(" ".join(command), flush=True)
    log = subprocess.run(command, capture_output=True, text=True, cwd=ROOT)
    out.mkdir(parents=True, exist_ok=True)
    (out / "sim.log").write_text(log.stdout + log.stderr)
    folder = out / "spec" / "model" / corner
    if log.returncode != 0 or not (folder / "model.inc").is_file():
        raise SimulationError(f"the model bench failed at {corner}; see {out / 'sim.log'}")
    return folder, read_model_card(folder / "model.inc"), read_figures(folder / "command.log")


def characterise(folder, header, netlist):
    """Simulate the transistor channel's blocks and fit every model parameter."""
    includes = [header, netlist]
    run_deck(folder, "blocks", compose("blocks.sp", includes))
    run_deck(folder, "open_loop", compose("open_loop.sp", includes))

    figures = read_figures(folder / "figures.txt")
    if figures.get("sweep_points") != 19:
        raise MeasureError(f"the leakage sweep has {figures.get('sweep_points')} points, not 19")
    leakages = [figures[f"leak_{index}_a"] for index in range(3)]
    levels = [figures[f"pre_out_{index}_v"] for index in range(3)]
    i0, n_ut = i0_from_levels(leakages, levels)
    ileak = leakages[0]
    v0 = levels[0] - n_ut * math.log1p(ileak / i0)

    opened = read_complex(folder / "open_loop.txt", ["input", "pre", "injected"])
    f_open = opened["scale"]
    amplifier, open_worst = fit_open_loop(f_open, -opened["pre"] / opened["input"])
    c_inject = capacitance(f_open, -opened["injected"] / opened["input"])

    closed = read_complex(folder / "transfer.txt", ["input", "pre", "shaped"])
    f_closed = closed["scale"]
    g_f = (ileak + i0) / n_ut
    cf, c_other, feedback_worst = fit_feedback(f_closed, closed["pre"], amplifier, g_f)
    c_all = c_other + cf
    shaper, shaper_worst = fit_shaper(f_closed, closed["shaped"] / closed["pre"])

    cin = c_other - DETECTOR_F - c_inject
    if not cin > 0:
        raise MeasureError(f"the amplifier's input capacitance comes out at {cin * 1e15:.1f} fF")

    noise = read_columns(folder / "noise_pre.txt", ["inoise_spectrum"])
    white, flicker, noise_worst = fit_series_noise(
        noise["scale"], noise["inoise_spectrum"], c_all, parallel_density(ileak, i0))

    params = dict(amplifier, **shaper)
    params.update(c_det=DETECTOR_F, ileak=ileak, cin=cin, cf=cf, v0=v0, i0=i0, n_ut=n_ut,
                  out0=figures["out_v"], sv_white=white, kf_flicker=flicker)
    quality = {"open_loop": open_worst, "feedback": feedback_worst, "shaper": shaper_worst,
               "noise": noise_worst}
    return params, quality, c_inject


def per_charge_peak(folder, stem="pulse"):
    charge, amplitude, t_peak, _, _ = injected_pulse(folder, stem)
    return charge, amplitude, t_peak


def peak_error_pct(charge_transistors, peak_transistors, charge_model, peak_model):
    """|model - transistors| in % of the transistors' peak, both taken per delivered charge.

    The model's input rests at another voltage than the transistors', so the two runs deliver
    slightly different charges (under 0.01 % at typ); the division removes the difference.
    """
    values = (charge_transistors, peak_transistors, charge_model, peak_model)
    if not all(math.isfinite(value) and value > 0 for value in values):
        raise MeasureError(f"peak_error_pct: charges and peaks must be positive, not {values}")
    gain_t, gain_m = peak_transistors / charge_transistors, peak_model / charge_model
    return 100 * abs(gain_m - gain_t) / gain_t


def compare(folder, header, params):
    """1 fC on the transistors (from the blocks run) and on the model; error in % of the former."""
    charge_t, peak_t, tpeak_t = per_charge_peak(folder)
    (folder / "model").mkdir(exist_ok=True)
    model_folder = folder / "model"
    run_deck(model_folder, "pulse", compose("model_pulse.sp", [header], model_card(params)), init=folder)
    charge_m, peak_m, tpeak_m = per_charge_peak(model_folder)
    gain_t, gain_m = peak_t / charge_t, peak_m / charge_m
    return {
        "peak_err_pct": peak_error_pct(charge_t, peak_t, charge_m, peak_m),
        "transistor_gain_mv_fc": gain_t * 1e-12,
        "model_gain_mv_fc": gain_m * 1e-12,
        "transistor_tpeak_us": tpeak_t * 1e6,
        "model_tpeak_us": tpeak_m * 1e6,
        "charge_fc": charge_t * 1e15,
    }


PRINTED = [
    ("cf_ff", "cf", 1e15), ("cin_ff", "cin", 1e15), ("a0", "a0", 1), ("f1_khz", "f1", 1e-3),
    ("f2_mhz", "f2", 1e-6), ("i0_pa", "i0", 1e12), ("n_ut_mv", "n_ut", 1e3), ("v0_v", "v0", 1),
    ("shaper_gain", "gain", 1), ("tau_1_us", "tau_1", 1e6), ("tau_2_us", "tau_2", 1e6),
    ("f_gbw_mhz", "f_gbw", 1e-6), ("f_ota2_mhz", "f_ota2", 1e-6), ("out0_v", "out0", 1),
    ("series_white_nv_rthz", "sv_white", None), ("flicker_kf_v2", "kf_flicker", 1),
]


def emit(name, value):
    print(f"{name} = {value:.6g}")


TABLE = [("peak_err_pct", "Error (%)"), ("transistor_gain_mv_fc", "Transistors (mV/fC)"),
         ("model_gain_mv_fc", "Model (mV/fC)"), ("transistor_tpeak_us", "Transistors tpeak (us)"),
         ("model_tpeak_us", "Model tpeak (us)"), ("cf_ff", "Cf (fF)"), ("a0", "A0"),
         ("i0_pa", "I0 (pA)"), ("n_ut_mv", "N*Ut (mV)"), ("shaper_gain", "Shaper gain"),
         ("tau_1_us", "R1 C1 (us)"), ("f_gbw_mhz", "OTA GBW (MHz)")]


def corner_figures(out):
    """The model bench's figures from one `signoff sim --out OUT ... --corner C` run, as a list of
    (variant, figures), one for each peaking range that the run holds (C, C_tsel_1)."""
    logs = sorted(Path(out).glob("spec/model/*/command.log"))
    if not logs:
        raise DataError(f"{out}: no model run")
    variants = []
    for log in logs:
        figures = read_figures(log)
        missing = [name for name, _ in TABLE if name not in figures]
        if missing:
            raise DataError(f"{log}: no {', '.join(missing)}")
        variants.append((log.parent.name, figures))
    return variants


def table(outs):
    """Markdown table of the model bench at each corner and range; fails on a missing run or figure."""
    rows = ["| Corner | " + " | ".join(title for _, title in TABLE) + " |",
            "|---|" + "---|" * len(TABLE)]
    for out in outs:
        for variant, figures in corner_figures(out):
            rows.append(f"| {variant} | " + " | ".join(f"{figures[name]:.4g}" for name, _ in TABLE) + " |")
    return "\n".join(rows)


def main():
    if sys.argv[1:2] == ["table"]:
        try:
            print(table(sys.argv[2:]))
        except DataError as error:
            print(f"model table: {error}", file=sys.stderr)
            return 1
        return 0 if len(sys.argv) > 2 else 2
    folder = Path(os.environ.get("SIGNOFF_DIR", ""))
    header, netlist = os.environ.get("SIGNOFF_HEADER"), os.environ.get("SIGNOFF_NETLIST")
    if not folder.is_dir() or not header or not netlist:
        print("model: SIGNOFF_DIR, SIGNOFF_HEADER and SIGNOFF_NETLIST must be set", file=sys.stderr)
        return 2
    try:
        write_spiceinit(folder, compile_model(folder))
        params, quality, c_inject = characterise(folder, header, netlist)
        (folder / "model.inc").write_text(model_card(params) + "\n")
        result = compare(folder, header, params)
    except (SimulationError, MeasureError, DataError, KeyError) as error:
        print(f"model: {error}", file=sys.stderr)
        return 1
    for name, value in result.items():
        emit(name, value)
    for name, key, scale in PRINTED:
        value = math.sqrt(params[key]) * 1e9 if scale is None else params[key] * scale
        emit(name, value)
    emit("rf_gohm", params["n_ut"] / (params["ileak"] + params["i0"]) * 1e-9)
    emit("injection_ff", c_inject * 1e15)
    for name, value in quality.items():
        emit(f"fit_{name}_worst", value)
    print("peak_err_pct compares the model's shaper peak per delivered charge with the transistors' at 1 fC")
    return 0


if __name__ == "__main__":
    sys.exit(main())
