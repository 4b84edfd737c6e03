"""Block benches at the corner crossings."""

import math
import os
import re
import shutil
import subprocess
import sys
import textwrap
import time
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass, field
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
PDK_ROOT = Path(os.environ.get("PDK_ROOT", "/opt/pdk"))
PDK = "ihp-sg13g2"
MODELS = PDK_ROOT / PDK / "libs.tech" / "ngspice" / "models"
BUILD = ROOT / "build" / "crossings"
REPORT = ROOT / "doc" / "crossings.rst"

OPTIONS = ".option method=gear reltol=1e-4 abstol=1e-13 chgtol=1e-16"
PARALLEL = 2
TIMEOUT_S = 900


@dataclass
class Crossing:
    name: str
    mos: str
    passives: str
    temp: float
    vdd: float
    vin18: float
    dvdd: float


CROSSINGS = [
    Crossing("slow_cold", "ss", "wcs", -40, 3.0, 1.62, 1.08),
    Crossing("fast_hot_low", "ff", "bcs", 85, 3.0, 1.62, 1.08),
    Crossing("ss_mos_bcs_passives", "ss", "bcs", 27, 3.3, 1.8, 1.2),
    Crossing("ff_mos_wcs_passives", "ff", "wcs", 27, 3.3, 1.8, 1.2),
    Crossing("r8", "ss", "wcs", -40, 3.0, 1.98, 1.08),
]


@dataclass
class Check:
    text: str
    low: float = -math.inf
    high: float = math.inf

    def passes(self, value):
        return self.low <= value <= self.high


@dataclass
class Bench:
    name: str
    deck: str
    figures: list
    params: dict = field(default_factory=dict)
    checks: dict = field(default_factory=dict)


# Limits marked budget are block budgets, the others the specification's
BENCHES = [
    Bench("bandgap_dc", "bandgap_dc.sp",
          ["vref", "vbg", "supply_current", "vbg_temp_spread_pct"],
          checks={"vref": Check("0.48 to 0.52 V (trim range, budget)", 0.48, 0.52)}),
    Bench("startup_powerup", "startup_powerup.sp",
          ["bok_time", "vref_settle_time", "vref_final", "total_current"],
          checks={"vref_settle_time": Check("at most 1.5 ms (budget)", high=1.5e-3),
                  "vref_final": Check("0.48 to 0.52 V (trim range, budget)", 0.48, 0.52)}),
    Bench("error_amp_loop_1v8", "error_amp_loop.sp",
          ["vout", "phase_margin_deg", "crossover_hz", "amp_gain_1hz_db", "amp_gain_10k_db",
           "v(gate18)", "v(xamp.q18)", "q18_headroom_v"],
          params={"rail": 1.8},
          checks={"vout": Check("1.188 to 1.212 V (1 %)", 1.188, 1.212),
                  "phase_margin_deg": Check("at least 45 deg", low=45),
                  "amp_gain_1hz_db": Check("at least 60 dB (budget)", low=60),
                  "q18_headroom_v": Check("at least 0.15 V (budget)", low=0.15)}),
    Bench("error_amp_loop_3v3", "error_amp_loop.sp",
          ["vout", "phase_margin_deg", "crossover_hz", "amp_gain_1hz_db", "amp_gain_10k_db",
           "v(gate33)"],
          params={"rail": 3.3},
          checks={"vout": Check("1.188 to 1.212 V (1 %)", 1.188, 1.212),
                  "phase_margin_deg": Check("at least 45 deg", low=45),
                  "amp_gain_1hz_db": Check("at least 60 dB (budget)", low=60)}),
    Bench("error_amp_psrr_1v8", "error_amp_psrr.sp",
          ["vin18_rej_10k_db", "gate18_follow_10k_db", "vin33_rej_10k_db"],
          params={"rail": 1.8},
          checks={"vin18_rej_10k_db": Check("at least 40 dB", low=40),
                  "vin33_rej_10k_db": Check("at least 50 dB (budget)", low=50)}),
    Bench("error_amp_psrr_3v3", "error_amp_psrr.sp",
          ["vin33_rej_10k_db", "gate33_follow_10k_db"],
          params={"rail": 3.3},
          checks={"vin33_rej_10k_db": Check("at least 40 dB", low=40)}),
    Bench("rail_driver_threshold", "rail_driver_threshold.sp",
          ["threshold_off_margin_v_vin18_nom", "threshold_on_margin_v_vin18_nom",
           "threshold_off_margin_v_vin18_1v98", "en18_max_vin18_absent_v",
           "vmax18_minus_out_v_vin18_absent_out_1v5", "driver_current_vin33_ua"],
          checks={"threshold_off_margin_v_vin18_nom": Check("above 0 V (off below VIN18)", low=0.0),
                  "threshold_off_margin_v_vin18_1v98": Check("above 0 V (off below VIN18)", low=0.0)}),
    Bench("lvlshift_switch", "lvlshift_switch.sp",
          ["lvlshift_rise_delay_ns", "lvlshift_fall_delay_ns", "lvlshift_y_high_drop_v", "lvlshift_y_low_v",
           "lvlshift_ivin33_static_high_na"],
          checks={"lvlshift_y_high_drop_v": Check("at most 0.05 V below VIN33 (full swing)", high=0.05),
                  "lvlshift_y_low_v": Check("at most 0.05 V (full swing)", high=0.05)}),
    Bench("fb_string_codes", "fb_string_codes.sp",
          ["ratio_error_worst_pct", "switch_path_max_ohm", "rth_max_ohm", "string_current_ua_1v2",
           "noise_out_uvrms_1v2"],
          checks={"switch_path_max_ohm": Check("at most 2 kOhm (budget)", high=2e3),
                  "noise_out_uvrms_1v2": Check("at most 15 uVrms (budget)", high=15)}),
]

# Readings of the failures of the last run, printed beside them
READINGS = {
    ("fast_hot_low", "error_amp_psrr_1v8"):
        "The fold nodes of the amplifier sit at 0.32 and 0.34 V here instead of about 0.45 V. "
        "Their level follows the drop of 2 uA across the rhigh cascode-bias resistor XRB1, which is "
        "at its low bcs end here and lower still at 85 C, so the fold sinks XMSA and XMSB approach "
        "the edge of saturation and the cascodes no longer shield the folds from VIN33. A trial on a copy of "
        "the cell with XRB1 30 % longer returned the folds to 0.41 V and the rejection to 70 dB. "
        "The same cause takes the VIN33 rejection on the 3.3 V rail down to 47.5 dB, which still "
        "meets 40 dB.",
    ("fast_hot_low", "fb_string_codes"):
        "The tap selector is four hv NMOS switches in series (w=4u, l=0.45u) with their gates at "
        "VIN33 and their sources near the 0.5 V of FB. VIN33 at 3.0 V and the mobility loss at "
        "85 C together raise each to about 520 Ohm, while either alone stays within 2 kOhm "
        "(1.68 kOhm at 27 C, 1.89 kOhm at 3.3 V). The FB Thevenin resistance here is 15.6 kOhm, "
        "below that of slow_cold, and the string noise is 13.6 uVrms, so the FB pole and the "
        "noise stay within their budgets.",
}

ERROR_LINE = re.compile(r"^.*(\berror\b|timestep too small|simulation\(s\) aborted).*$",
                        re.IGNORECASE | re.MULTILINE)
FALLBACK = "Transient op started"


class FigureError(ValueError):
    pass


def parse_figure(text, name):
    """Return the last value printed as 'name = value' in an ngspice log."""
    pattern = re.compile(r"^[ \t]*" + re.escape(name) + r"[ \t]*=[ \t]*(\S*)", re.MULTILINE)
    matches = pattern.findall(text)
    if not matches:
        raise FigureError(f"{name} not printed")
    token = matches[-1]
    try:
        value = float(token)
    except ValueError:
        raise FigureError(f"{name} garbled: {token!r}") from None
    if not math.isfinite(value):
        raise FigureError(f"{name} not finite: {token}")
    return value


def error_lines(text):
    """Return the lines of an ngspice log that report an error."""
    return [match.group(0).strip() for match in ERROR_LINE.finditer(text)]


def param_line(values):
    return ".param " + " ".join(f"{key}={value}" for key, value in values.items())


def build_deck(crossing, bench):
    """Return the deck text of one bench at one crossing."""
    lines = (ROOT / "benches" / "blocks" / bench.deck).read_text().splitlines()
    body = lines[1:]
    if not any(line.strip() == "set num_threads=1" for line in body):
        raise ValueError(f"{bench.deck} lacks set num_threads=1")

    supplies = {"vdd": crossing.vdd, "vin18": crossing.vin18, "dvdd": crossing.dvdd}
    passives = crossing.passives
    header = [
        f"{bench.name} at {crossing.name}: mos_{crossing.mos}, {passives} passives, {crossing.temp} C",
        f".lib {MODELS}/cornerMOSlv.lib mos_{crossing.mos}",
        f".lib {MODELS}/cornerMOShv.lib mos_{crossing.mos}",
        f".lib {MODELS}/cornerRES.lib res_{passives}",
        f".lib {MODELS}/cornerCAP.lib cap_{passives}",
        f".lib {MODELS}/cornerHBT.lib hbt_{passives}",
        f".lib {MODELS}/cornerDIO.lib dio_{crossing.mos}",
        OPTIONS,
        f".temp {crossing.temp}",
        param_line(supplies),
    ]

    # Append the overrides before .end, because ngspice keeps the last .param
    overrides = [param_line(supplies)]
    if bench.params:
        overrides.append(param_line(bench.params))
    ends = [index for index, line in enumerate(body) if line.strip().lower() == ".end"]
    end = ends[-1] if ends else len(body)
    body = body[:end] + overrides + [".end"]
    return "\n".join(header + body) + "\n"


def prepare(crossing, bench):
    """Write the run folder of one bench at one crossing."""
    folder = BUILD / crossing.name / bench.name
    if folder.exists():
        shutil.rmtree(folder)
    folder.mkdir(parents=True)
    spiceinit = (PDK_ROOT / PDK / "libs.tech" / "ngspice" / ".spiceinit").read_text()
    spiceinit += f"\nsetcs sourcepath = ( $sourcepath '{ROOT}' )\n"
    (folder / ".spiceinit").write_text(spiceinit)
    (folder / "run.sp").write_text(build_deck(crossing, bench))
    return folder


def switch_path_max(crossing, log):
    return max(parse_figure(log, f"switch_path_ohm_code{code}") for code in range(16))


# Figures computed here from printed ones
DERIVED = {
    "q18_headroom_v": lambda crossing, log: crossing.vdd - parse_figure(log, "v(xamp.q18)"),
    "lvlshift_y_high_drop_v": lambda crossing, log: crossing.vdd - parse_figure(log, "lvlshift_y_high_v"),
    "switch_path_max_ohm": switch_path_max,
}


def figure(crossing, log, name):
    if name in DERIVED:
        return DERIVED[name](crossing, log)
    return parse_figure(log, name)


def run(crossing, bench):
    """Run one bench at one crossing and return its figures, failures and notes."""
    folder = prepare(crossing, bench)
    environment = dict(os.environ, PDK=PDK, PDK_ROOT=str(PDK_ROOT))
    start = time.monotonic()
    figures = {}
    failures = []
    notes = []
    try:
        result = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, env=environment,
                                capture_output=True, text=True, timeout=TIMEOUT_S)
    except subprocess.TimeoutExpired:
        failures.append(f"timeout after {TIMEOUT_S} s")
    else:
        log = result.stdout + result.stderr
        (folder / "run.log").write_text(log)
        if result.returncode != 0:
            failures.append(f"ngspice exit code {result.returncode}")
        failures += [f"ngspice: {line}" for line in error_lines(log)[:3]]
        if FALLBACK in log:
            notes.append("the operating point failed and was reached by a transient op")
        for name in bench.figures:
            try:
                figures[name] = figure(crossing, log, name)
            except FigureError as error:
                failures.append(f"missing figure: {error}")
    elapsed = time.monotonic() - start

    for name, check in bench.checks.items():
        if name in figures and not check.passes(figures[name]):
            failures.append(f"{name} = {figures[name]:.4g}, limit {check.text}")
    state = "FAIL" if failures else "pass"
    print(f"crossings: {crossing.name} {bench.name} {state} in {elapsed:.0f} s", flush=True)
    return figures, failures, notes


def cell(value):
    if value is None:
        return "--"
    return f"{value:.4g}"


def r8_lines(crossings, results):
    """Return the paragraph on the level-shift node of the 1.8 V path."""
    if not any(crossing.name == "r8" for crossing in crossings):
        return []
    loop, _, _ = results["r8", "error_amp_loop_1v8"]
    psrr, _, _ = results["r8", "error_amp_psrr_1v8"]
    names = ["v(xamp.q18)", "q18_headroom_v", "v(gate18)", "gate18_follow_10k_db", "vin18_rej_10k_db"]
    values = {**loop, **psrr}
    if any(name not in values for name in names):
        return ["", "The figures of the r8 crossing are incomplete, see the failures below."]
    text = (
        "At the r8 crossing (VIN33 3.0 V, VIN18 1.98 V, mos_ss, -40 C) the level-shift node q18 "
        f"of the 1.8 V path sits at {values['v(xamp.q18)']:.3f} V, {values['q18_headroom_v']:.3f} V "
        "below VIN33, where its current source needs at least 0.15 V. GATE18 is at "
        f"{values['v(gate18)']:.3f} V and follows VIN18 at 10 kHz with a gain of "
        f"{values['gate18_follow_10k_db']:.2f} dB, and the amplifier bench rejects VIN18 by "
        f"{values['vin18_rej_10k_db']:.1f} dB at 10 kHz."
    )
    return [""] + textwrap.wrap(text, 88)


def report(crossings, results):
    """Write the reStructuredText report."""
    lines = [
        ".. Generated by benches/crossings.py through make crossings. Edits are overwritten.",
        "",
        "Corner crossings",
        "================",
        "",
        "This page is generated by ``benches/crossings.py``, which you run with",
        "``make crossings``. It runs the shortest bench of each block once at each crossing",
        "of the specification's supply, temperature and process ranges, outside CI. A crash,",
        f"an ngspice error, a run longer than {TIMEOUT_S} s or a figure that is not printed fails",
        "the run, and the command exits with 1 when any run fails. You find each deck and its",
        "log under ``build/crossings/CROSSING/BENCH/``.",
        "",
        ".. list-table:: Crossings",
        "   :header-rows: 1",
        "",
        "   * - Crossing",
        "     - MOS",
        "     - Resistors, capacitors, HBT",
        "     - Temperature (C)",
        "     - VIN33 (V)",
        "     - VIN18 (V)",
        "     - DVDD (V)",
    ]
    for crossing in crossings:
        lines += [f"   * - {crossing.name}", f"     - mos_{crossing.mos}", f"     - {crossing.passives}",
                  f"     - {crossing.temp}", f"     - {crossing.vdd}", f"     - {crossing.vin18}",
                  f"     - {crossing.dvdd}"]
    lines += r8_lines(crossings, results)

    # Figures table
    lines += ["", "Figures", "-------", "",
              "A figure outside its limit is marked FAIL, and a figure with no limit is recorded",
              "only. Limits marked budget are the design's own block budgets, the others are",
              "the specification's. The amplifier benches feed the block from an ideal 0.5 V",
              "reference and an ideal 5 uA bias, so their rejection is that of the amplifier",
              "and pass array alone.",
              "", ".. list-table::", "   :header-rows: 1", "",
              "   * - Bench", "     - Figure", "     - Limit"]
    lines += [f"     - {crossing.name}" for crossing in crossings]
    for bench in BENCHES:
        for name in bench.figures:
            check = bench.checks.get(name)
            lines += [f"   * - {bench.name}", f"     - {name}", f"     - {check.text}" if check else "     -"]
            for crossing in crossings:
                value = results[crossing.name, bench.name][0].get(name)
                mark = " FAIL" if check and value is not None and not check.passes(value) else ""
                lines.append(f"     - {cell(value)}{mark}")

    # Failures and notes
    count = 0
    failed = []
    noted = []
    for crossing in crossings:
        for bench in BENCHES:
            _, failures, notes = results[crossing.name, bench.name]
            count += len(failures)
            failed += [f"- {crossing.name}, {bench.name}: {failure}" for failure in failures]
            reading = READINGS.get((crossing.name, bench.name))
            if failures and reading:
                failed += ["", textwrap.fill(reading, 88, initial_indent="  ", subsequent_indent="  "), ""]
            noted += [f"- {crossing.name}, {bench.name}: {note}" for note in notes]
    lines += ["", "Failures", "--------", ""]
    lines += failed or ["Every run passed."]
    if noted:
        lines += ["", "Notes", "-----", ""] + noted
    REPORT.write_text("\n".join(lines) + "\n")
    return count


def main(names):
    unknown = set(names) - {crossing.name for crossing in CROSSINGS}
    if unknown:
        print(f"crossings: unknown crossing {', '.join(sorted(unknown))}", flush=True)
        return 2
    crossings = [crossing for crossing in CROSSINGS if not names or crossing.name in names]
    jobs = [(crossing, bench) for crossing in crossings for bench in BENCHES]
    print(f"crossings: {len(jobs)} runs, {PARALLEL} at a time", flush=True)

    # Run the benches
    with ThreadPoolExecutor(max_workers=PARALLEL) as pool:
        futures = {(crossing.name, bench.name): pool.submit(run, crossing, bench) for crossing, bench in jobs}
        results = {key: future.result() for key, future in futures.items()}

    count = report(crossings, results)
    print(f"crossings: {count} failures, written to {REPORT.relative_to(ROOT)}", flush=True)
    return 1 if count else 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
