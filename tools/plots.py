"""Generates the datasheet plots, doc/plot_*.png, from the runs that make plots leaves in build/plots.

doc/rf_core_layout.png comes from make layout-png and is only checked for here.
"""

import argparse
import math
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from squall.measure import MeasureError, read_wrdata  # noqa: E402
from squall.result_line import ResultLineError, read_figures  # noqa: E402

DOC = ROOT / "doc"
CODES = range(16)
TWO_TONE_FIGURES = ("pin_dbm", "tone_low_mv", "tone_high_mv", "im3_low_mv", "im3_high_mv", "iip3_dbm")
BAND_HZ = (2.40e9, 2.48e9)
S11_LIMIT_DB = -8.0
WIDTH_IN, HEIGHT_IN, DPI = 8.0, 5.0, 100

# the lines are fitted where the tone still rises within 0.1 dB of 1:1, which at tt ends at -35 dBm
FIT_MAX_DBM = -35.0


class RunError(Exception):
    pass


def summary(folder, name, bench, corner, needed=()):
    """Figures of the one result line that signoff sim prints for a run, as a dict of floats."""
    try:
        return read_figures(Path(folder) / f"{name}.log", bench, corner, needed=needed)
    except ResultLineError as error:
        raise RunError(f"{name}: {error}") from None


def conversion_gain(code15_db, small_signal_db):
    """Conversion gain at every code, from code 15 in conversion and the small-signal steps."""
    if len(small_signal_db) != len(CODES):
        raise ValueError(f"{len(small_signal_db)} small-signal gains, not {len(CODES)}")
    return [code15_db + gain - small_signal_db[15] for gain in small_signal_db]


def band_worst(frequency, s11_db, band=BAND_HZ):
    """Highest S11 in the band, and the frequency where it lies."""
    frequency = np.asarray(frequency, dtype=float)
    s11_db = np.asarray(s11_db, dtype=float)
    inside = (frequency >= band[0] - 1.0) & (frequency <= band[1] + 1.0)
    if not inside.any():
        raise ValueError("no sweep point lies in the band")
    index = np.flatnonzero(inside)[np.argmax(s11_db[inside])]
    return float(s11_db[index]), float(frequency[index])


def slope_fit(x, y):
    """Least-squares line through the points, as (slope, offset)."""
    x = np.asarray(x, dtype=float)
    y = np.asarray(y, dtype=float)
    if x.size < 2 or x.size != y.size:
        raise ValueError("a line needs two or more points of equal count")
    slope, offset = np.polyfit(x, y, 1)
    return float(slope), float(offset)


def intercept_fit(pin_dbm, tone_db, im3_db):
    """Third-order intercept from lines of slope 1 and 3 fitted to the tone and the product.

    Each offset is the mean of y - slope * x, which is the least-squares offset at a fixed
    slope. Returns the input intercept (dBm), the output intercept (in the unit of the
    outputs) and the two offsets.
    """
    pin_dbm = np.asarray(pin_dbm, dtype=float)
    tone_db = np.asarray(tone_db, dtype=float)
    im3_db = np.asarray(im3_db, dtype=float)
    if pin_dbm.size < 1 or not pin_dbm.size == tone_db.size == im3_db.size:
        raise ValueError("the intercept needs one or more levels with a tone and a product each")
    tone_offset = float(np.mean(tone_db - pin_dbm))
    im3_offset = float(np.mean(im3_db - 3.0 * pin_dbm))
    iip3 = (tone_offset - im3_offset) / 2.0
    return iip3, iip3 + tone_offset, tone_offset, im3_offset


def db_volt(millivolt):
    if millivolt <= 0:
        raise ValueError("an amplitude must be positive")
    return 20.0 * math.log10(millivolt * 1e-3)


def gain_data(folder, corners):
    curves = {}
    for corner in corners:
        conversion = summary(folder, f"conversion_gain.{corner}", "conversion_gain", corner, ["cg_db"])
        keys = [f"gain_code{code}" for code in CODES]
        small = summary(folder, f"small_signal_steps.{corner}", "small_signal_steps", corner, keys)
        curves[corner] = conversion_gain(conversion["cg_db"], [small[key] for key in keys])
    return curves


def s11_data(folder):
    run = Path(folder) / "s11_sweep.tt" / "spec" / "s11_sweep" / "tt"
    curves = {}
    for code in (0, 15):
        columns = read_wrdata(run / f"s11_code{code}.txt")
        for key in ("frequency", f"s11_code{code}"):
            if key not in columns:
                raise RunError(f"s11_sweep: no column {key} in s11_code{code}.txt")
        curves[code] = (columns["frequency"], columns[f"s11_code{code}"])
    return curves


def two_tone_data(folder, levels):
    rows = []
    for level in levels:
        name = f"two_tone.tt.{level}"
        values = summary(folder, name, "two_tone", "tt", TWO_TONE_FIGURES)
        tones = [values["tone_low_mv"], values["tone_high_mv"]]
        products = [values["im3_low_mv"], values["im3_high_mv"]]
        # the mean tone in dB against the larger product, as the iip3 figure takes the worse side
        rows.append((
            values["pin_dbm"],
            sum(db_volt(tone) for tone in tones) / 2.0,
            db_volt(max(products)),
            values["iip3_dbm"],
        ))
    return rows


def new_figure():
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as pyplot
    figure_, axes = pyplot.subplots(figsize=(WIDTH_IN, HEIGHT_IN), dpi=DPI)
    axes.grid(True, color="0.85")
    return pyplot, figure_, axes


def save(pyplot, figure_, name):
    path = DOC / name
    figure_.tight_layout()
    figure_.savefig(path, dpi=DPI)
    pyplot.close(figure_)
    return path


def plot_gain(curves):
    pyplot, figure_, axes = new_figure()
    for corner, gains in curves.items():
        axes.plot(list(CODES), gains, marker="o", markersize=4, label=corner)
    axes.vlines(15, 15, 22, color="tab:green", linewidth=10, alpha=0.2,
                label="code 15 limits, 15 to 22 dB")
    axes.set_xticks(list(CODES))
    axes.set_xlabel("gain code")
    axes.set_ylabel("conversion gain (dB)")
    axes.set_title("Conversion gain against gain code, extracted core\n"
                   "code 15 in conversion (rx_tran), other codes stepped by gain_steps (make plots)")
    axes.legend(loc="upper left")
    return save(pyplot, figure_, "plot_gain_code.png")


def plot_s11(curves):
    pyplot, figure_, axes = new_figure()
    styles = {0: "-", 15: "--"}
    for code, (frequency, s11_db) in curves.items():
        axes.plot(frequency / 1e9, s11_db, styles[code], label=f"code {code}")
    axes.axvspan(BAND_HZ[0] / 1e9, BAND_HZ[1] / 1e9, color="tab:green", alpha=0.08,
                 label="2.40 to 2.48 GHz")
    axes.axhline(S11_LIMIT_DB, color="tab:red", linestyle="--", linewidth=1, label="-8 dB limit")
    axes.set_xlabel("frequency (GHz)")
    axes.set_ylabel("S11 (dB)")
    axes.set_title("S11 at the 50 ohm port through the balun, tt, extracted core\n"
                   "s11_sweep (make plots)")
    axes.legend(loc="lower right")
    return save(pyplot, figure_, "plot_s11.png")


def plot_two_tone(rows, fit):
    iip3, oip3, tone_offset, im3_offset = fit
    pin = np.array([row[0] for row in rows])
    pyplot, figure_, axes = new_figure()
    axes.plot(pin, [row[1] for row in rows], "o", color="tab:blue", label="IF tone")
    axes.plot(pin, [row[2] for row in rows], "s", color="tab:orange", label="IM3, larger product")

    span = np.array([pin.min() - 2.0, max(pin.max(), iip3) + 3.0])
    axes.plot(span, span + tone_offset, color="tab:blue", linewidth=1, label="fitted 1:1")
    axes.plot(span, 3.0 * span + im3_offset, color="tab:orange", linewidth=1, label="fitted 3:1")
    axes.plot([iip3], [oip3], "x", color="black", markersize=9)
    axes.annotate(f"IIP3 {iip3:.1f} dBm", (iip3, oip3), textcoords="offset points",
                  xytext=(-90, 8))

    lowest = min(row[2] for row in rows)
    axes.set_ylim(lowest - 10.0, oip3 + 10.0)
    axes.set_xlabel("input level a tone (dBm available at the 50 ohm port)")
    axes.set_ylabel("differential IF amplitude (dBV, peak)")
    axes.set_title("Two tones, 2413.125 and 2417.25 MHz, LO 2400.75 MHz, code 15, tt, extracted core\n"
                   f"two_tone (make plots), lines fitted at {FIT_MAX_DBM:.0f} dBm and below",
                   fontsize=11)
    axes.legend(loc="upper left")
    return save(pyplot, figure_, "plot_two_tone.png")


def main(arguments):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("folder")
    parser.add_argument("--corners", nargs="+", required=True)
    parser.add_argument("--levels", type=int, nargs="+", required=True)
    options = parser.parse_args(arguments)
    folder = options.folder
    layout_png = DOC / "rf_core_layout.png"
    try:
        if not layout_png.is_file():
            raise RunError(f"{layout_png} is missing, run make layout-png")
        gains = gain_data(folder, options.corners)
        s11 = s11_data(folder)
        rows = two_tone_data(folder, options.levels)
        fitted = [row for row in rows if row[0] <= FIT_MAX_DBM + 0.5]
        if len(fitted) < 2:
            raise RunError(f"{len(fitted)} levels at or below {FIT_MAX_DBM} dBm to fit")
        fit = intercept_fit(*zip(*[row[:3] for row in fitted]))
        tone_slope = slope_fit([row[0] for row in fitted], [row[1] for row in fitted])[0]
        im3_slope = slope_fit([row[0] for row in fitted], [row[2] for row in fitted])[0]
    except (RunError, MeasureError, ValueError) as error:
        print(f"plots: {error}", file=sys.stderr)
        return 1

    print("conversion gain, extracted core (dB)")
    for corner, curve in gains.items():
        print(f"  {corner}: code 0 {curve[0]:.2f}, code 15 {curve[15]:.2f},"
              f" range {curve[15] - curve[0]:.2f}")
    print("S11 at tt, extracted core, worst from 2.40 to 2.48 GHz (dB)")
    for code, (frequency, s11_db) in s11.items():
        worst, where = band_worst(frequency, s11_db)
        print(f"  code {code}: {worst:.2f} at {where / 1e9:.3f} GHz")
    print("two tones at tt, extracted core")
    for pin, tone_db, im3_db, iip3 in rows:
        print(f"  {pin:.2f} dBm: tone {tone_db:.2f} dBV, IM3 {im3_db:.2f} dBV,"
              f" two_tone iip3 {iip3:.2f} dBm")
    print(f"  fit at {FIT_MAX_DBM:.0f} dBm and below: IIP3 {fit[0]:.2f} dBm, OIP3 {fit[1]:.2f} dBV,"
          f" free slopes {tone_slope:.2f} (tone) and {im3_slope:.2f} (IM3)")

    for path in (plot_gain(gains), plot_s11(s11), plot_two_tone(rows, fit), layout_png):
        print(f"{path.relative_to(ROOT)}: {path.stat().st_size // 1024} kB")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
