import cmath
import math
import os
import re
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from squall import model, noise  # noqa: E402
from squall.measure import MeasureError, read_wrdata, tone  # noqa: E402
from squall.netlist import TOP, NetlistError, children, receiver, write_netlist  # noqa: E402
from squall.rx_tran import IF_HZ, RF_HZ, WINDOW_S as RX_WINDOW_S, figures as rx_figures  # noqa: E402

ROOT = Path(__file__).resolve().parents[1]
DECKS = ROOT / "benches" / "model"
INCLUDE = re.compile(r"^(\s*\.include\s+)([^/\s{]\S*)", re.MULTILINE | re.IGNORECASE)
PROBED = "squall_rx_probed"
# as benches/model/dut.sp connects the probed receiver
DUT_PORTS = ["rf_p", "rf_n", "lo_p", "lo_n", "if_p", "if_n", "gain3", "gain2", "gain1", "gain0", "vdd", "vss",
             "src_p", "src_n", "srcq_p", "srcq_n"]
CORE = "rf_core"

LO_HZ = 2400.75e6
TONES_HZ = (2413.125e6, 2417.25e6)
# one 242.4 ns window holds every tone and product on its own bin; the quad's IF takes 100 ns
# to settle after the LO starts, and a window that opens earlier reads its tail as IM3
RF_WINDOW_S = (30e-9, 30e-9 + 1 / 4.125e6)
QUAD_WINDOW_S = (100e-9, 100e-9 + 1 / 4.125e6)
TONE_DBM = -35.0
# the quad alone takes the current that the rf chain gives it at this level
QUAD_TONE_DBM = -35.0
CODES = (0, 15)
# 16 phases put the quad's mean noise 3 % either side of 64, as the crossings fall; 32 come within 0.3 %
PHASES = 32
# lo emf offset a side for the lo buffer's static transfer, well past the 0.447 V of the running lo,
# because the gates' swing at 2.4 GHz comes within 1 % of the static one
SWEEP_V = 0.9
SWEEP_STEPS = 72
GATE_TOLERANCE_V = 5e-3

# the iip3 row keeps the in-phase bound until the phased sum is recorded within 0.5 dB of the receiver's two-tone
IIP3_PHASED = False

QUAD_NETS = {"srcq_p", "srcq_n", "lob_p", "lob_n", "if_p", "if_n", "ibn_quad"}
SUPPLY_NODES = ("ln", "gm", "if")


class BenchError(RuntimeError):
    pass


def probed_receiver(subckts):
    """The receiver with the quad's sources split from the transconductor's by two ammeters.

    The core brings the two sides of each source out as src (the Cc2 side) and srcq (the
    switches' side), which the receiver joins. The copy joins them no more and has four more
    ports, src_p, src_n, srcq_p and srcq_n, so a bench can place the ammeters and a test current.
    """
    top = subckts[TOP]
    cores = [(instance, nodes) for instance, child, nodes in children(subckts, TOP) if child == CORE]
    if len(cores) != 1:
        raise BenchError(f"{TOP} holds {len(cores)} instances of {CORE}, not one")
    instance, nodes = cores[0]
    ports = subckts[CORE]["ports"]
    body = []
    for line in top["body"]:
        tokens = line.split()
        if tokens[0].lower() == instance:
            for side in ("p", "n"):
                for port in (f"src_{side}", f"srcq_{side}"):
                    if port not in ports:
                        raise BenchError(f"{CORE} has no port {port}")
                    if nodes[ports.index(port)] != f"src_{side}":
                        raise BenchError(f"{CORE} port {port} meets net {nodes[ports.index(port)]}")
                tokens[1 + ports.index(f"srcq_{side}")] = f"srcq_{side}"
        body.append(" ".join(tokens))
    return {"line": f".subckt {PROBED} {' '.join(top['ports'])} src_p src_n srcq_p srcq_n",
            "ports": top["ports"] + ["src_p", "src_n", "srcq_p", "srcq_n"], "body": body}


def core_devices(subckts):
    """Nets of every kit device inside the core, by its instance path below the core."""
    found = {}

    def walk(name, path, names):
        for line in subckts[name]["body"]:
            tokens = line.split()
            if not tokens[0].lower().startswith(("x", "m")):
                continue
            model_name = [t for t in tokens if "=" not in t][-1].lower()
            if model_name in subckts:
                ports = subckts[model_name]["ports"]
                nodes = [t.lower() for t in tokens[1:1 + len(ports)]]
                inner = {port: names.get(node, f"{'_'.join(path + [node])}")
                         for port, node in zip(ports, nodes)}
                walk(model_name, path + [tokens[0].lower()], inner)
            else:
                positional = [t.lower() for t in tokens if "=" not in t][1:-1]
                nets = [names.get(t, "_".join(path + [t])) for t in positional]
                found[".".join(path + [tokens[0].lower()])] = nets

    walk(CORE, [], {port: port for port in subckts[CORE]["ports"]})
    if not found:
        raise BenchError(f"{CORE} holds no device")
    return found


def noise_grouping(subckts):
    """Part of the noise figure that each device of the model's decks belongs to.

    Core devices are placed by their nets, because extraction renames them: a device on the
    quad's switch-side sources, gates, outputs or reference is the quad's, and a transistor whose
    gate is the quad reference and whose channel ends on a source node is a tail. Every other
    device of the core (the LNTA, the transconductor, the shunt and their passives) is the RF part.
    """
    nets = core_devices(subckts)

    def group(device):
        parts = device.split(".")
        if parts[0] == "xbalun":
            return "rf"
        if parts[0] != "xdut" or len(parts) < 3:
            return None
        block = parts[1]
        if block == "xcore":
            # a kit device can hold subcircuits of its own, so the longest known path is taken
            paths = [".".join(parts[2:end]) for end in range(len(parts) - 1, 2, -1)]
            path = next((path for path in paths if path in nets), None)
            if path is None:
                raise MeasureError(f"noise column for {device} matches no device of {CORE}")
            terminals = nets[path]
            if len(terminals) == 4:
                drain, gate, source, _ = terminals
                if gate == "ibn_quad" and {drain, source} & {"srcq_p", "srcq_n"}:
                    return "tail"
            return "quad" if set(terminals) & QUAD_NETS else "rf"
        if block == "xlo":
            return "quad"
        if block in ("xbias", "xdac", "xloops"):
            return "rf"
        raise MeasureError(f"noise column for {device} is in no known block")

    return group


def job_count(environ):
    """ngspice processes the bench may run at once, from MODEL_JOBS, one when it is not set.

    signoff counts a corner's run as one job, so a run takes more processes only when asked to.
    """
    text = environ.get("MODEL_JOBS")
    if text is None:
        return 1
    try:
        count = int(text.strip())
    except ValueError:
        raise BenchError(f"MODEL_JOBS is {text!r}, not a whole number of ngspice processes") from None
    if count < 1:
        raise BenchError(f"MODEL_JOBS is {count}, and the bench needs at least one ngspice process")
    return count


def emf_amplitude(dbm):
    return math.sqrt(8 * model.SOURCE_OHM * 1e-3 * 10 ** (dbm / 10))


def fill(deck, values):
    """Text of a deck of benches/model with its fields filled in and its includes made absolute.

    Only the names given are filled, so ngspice's own {vdd} and {lo_hz} stay as they are.
    """
    text = (DECKS / f"{deck}.sp").read_text()
    text = INCLUDE.sub(lambda match: match.group(1) + str((DECKS / match.group(2)).resolve()), text)
    for name, value in values.items():
        field = "{" + name + "}"
        if field not in text:
            raise BenchError(f"the {deck} deck has no field {field}")
        text = text.replace(field, str(value))
    return text


def write_deck(workdir, name, deck, values):
    path = workdir / f"{name}.sp"
    path.write_text(fill(deck, values))
    return path


def run(workdir, path):
    result = subprocess.run(["ngspice", "-b", path.name], cwd=workdir, capture_output=True, text=True)
    log = result.stdout + result.stderr
    (workdir / f"{path.stem}.log").write_text(log)
    errors = [line for line in log.splitlines() if re.match(r"\s*error", line, re.IGNORECASE)]
    if result.returncode != 0 or errors:
        raise BenchError(f"ngspice failed on {path.name} ({result.returncode}): {errors[:3]}, "
                         f"see {workdir / (path.stem + '.log')}")
    return log


def parse_blocks(log):
    gains = {}
    division = {}
    supply = {}
    transfer = []
    static = None
    drive = None
    for line in log.splitlines():
        tokens = line.split()
        if not tokens or tokens[0] != "model":
            continue
        try:
            if tokens[1] == "code" and len(tokens) == 11:
                values = dict(zip(tokens[3::2], (float(value) for value in tokens[4::2])))
                gains[int(tokens[2])] = values
            elif tokens[1] == "division" and len(tokens) == 7:
                values = [float(value) for value in tokens[3:]]
                division[int(tokens[2])] = (complex(values[0], values[1]), complex(values[2], values[3]))
            elif tokens[1] == "supply" and len(tokens) == 6:
                supply[(int(tokens[2]), tokens[3], tokens[4])] = float(tokens[5])
            elif tokens[1] == "static_ohm" and len(tokens) == 3:
                static = float(tokens[2])
            elif tokens[1] == "quad_gate_drive_mv" and len(tokens) == 3:
                drive = float(tokens[2])
            elif tokens[1] == "transfer" and len(tokens) == 6:
                transfer.append(tuple(float(value) for value in tokens[2:]))
            else:
                raise BenchError(f"unread model line: {line.strip()}")
        except ValueError:
            raise BenchError(f"unread model line: {line.strip()}") from None
    if sorted(gains) != list(range(16)) or sorted(division) != list(range(16)):
        raise BenchError(f"the ac runs gave codes {sorted(gains)} and divisions {sorted(division)}, not 0 to 15")
    for code, values in gains.items():
        if set(values) != {"a_rf", "divider", "transconductance", "port_to_emf"}:
            raise BenchError(f"code {code}: ac figures {sorted(values)}")
    if len(supply) != len(CODES) * 2 * len(SUPPLY_NODES):
        raise BenchError(f"{len(supply)} supply coupling figures, expected {len(CODES) * 2 * len(SUPPLY_NODES)}")
    if static is None or drive is None:
        raise BenchError("the ac deck printed no static transimpedance or quad gate drive")
    if len(transfer) != SWEEP_STEPS + 1:
        raise BenchError(f"the lo buffer's static sweep gave {len(transfer)} points, not {SWEEP_STEPS + 1}")
    return gains, division, supply, static, drive, transfer


def parse_phases(log, count):
    """Frozen gate voltages and signed static transimpedance of each phase."""
    gates = {}
    ohms = {}
    for line in log.splitlines():
        tokens = line.split()
        if not tokens or tokens[0] != "model":
            continue
        if len(tokens) != 6 or tokens[1] != "phase" or tokens[3] not in ("gates", "ohm"):
            raise BenchError(f"unread model line: {line.strip()}")
        try:
            index = int(tokens[2])
            values = (float(tokens[4]), float(tokens[5]))
        except ValueError:
            raise BenchError(f"unread model line: {line.strip()}") from None
        found = gates if tokens[3] == "gates" else ohms
        if index in found:
            raise BenchError(f"phase {index} is printed twice")
        found[index] = values
    if sorted(gates) != list(range(count)) or sorted(ohms) != list(range(count)):
        raise BenchError(f"the phase deck gave gates at {sorted(gates)} and transimpedances at {sorted(ohms)}, "
                         f"not phases 0 to {count - 1}")
    return [gates[index] for index in range(count)], [complex(*ohms[index]) for index in range(count)]


def third_order(time, signal, tones_hz, inputs, window):
    """Intercept at the input and phase of the lower and upper IM3 products of one block's output.

    Each product is paired with the tone beside it, the intercept in the unit of that tone's
    input amplitude, the phase as in model.product_phase.
    """
    start, stop = window
    low, high = tones_hz
    outputs = [tone(time, signal, f, start, stop) for f in tones_hz]
    products = [tone(time, signal, f, start, stop) for f in (2 * low - high, 2 * high - low)]
    return [(model.intercept_amplitude(amplitude_in, output[0], product[0]),
             model.product_phase(outputs[0][1], outputs[1][1], product[1], upper))
            for upper, (amplitude_in, output, product) in enumerate(zip(inputs, outputs, products))]


def rf_intercepts(columns, emf_per_tone):
    """Intercepts of the rf chain at the LNTA output (volts) and at the quad input (amperes),
    each as (intercept, product phase) for the lower and upper product."""
    time = columns["time"]
    emf = min(tone(time, columns["v(rf_emf)"], f, *RF_WINDOW_S)[0] for f in TONES_HZ)
    if not 0.9 < emf / emf_per_tone < 1.1:
        raise MeasureError(f"the tone emf reads {emf:.4g} V against {emf_per_tone:.4g} V set")
    results = {}
    for name, signal in (("ln", columns["v(xdut.ln_p)"] - columns["v(xdut.ln_n)"]),
                         ("iq", (columns["i(vam_q_p)"] - columns["i(vam_q_n)"]) / 2)):
        results[name] = third_order(time, signal, TONES_HZ, (emf, emf), RF_WINDOW_S)
    return emf, results


def quad_figures(columns):
    """Conversion transimpedance, input intercepts (amperes) with their product phases, smaller test
    current and input impedance of the quad."""
    time = columns["time"]
    start, stop = QUAD_WINDOW_S
    current = (columns["i(vam_q_p)"] - columns["i(vam_q_n)"]) / 2
    output = columns["v(if_p)"] - columns["v(if_n)"]
    inputs = [tone(time, current, f, start, stop)[0] for f in TONES_HZ]
    outputs = [tone(time, output, f - LO_HZ, start, stop)[0] for f in TONES_HZ]
    transimpedance = [o / i for o, i in zip(outputs, inputs)]
    intercepts = third_order(time, output, [f - LO_HZ for f in TONES_HZ], inputs, QUAD_WINDOW_S)
    voltage = columns["v(src_p)"] - columns["v(src_n)"]
    impedance = []
    for frequency in TONES_HZ:
        v_amplitude, v_phase = tone(time, voltage, frequency, start, stop)
        i_amplitude, i_phase = tone(time, current, frequency, start, stop)
        impedance.append(v_amplitude / i_amplitude * cmath.exp(1j * (v_phase - i_phase)))
    return sum(transimpedance) / 2, intercepts, min(inputs), sum(impedance) / 2


def conversion_stages(columns):
    """The model's stage gains read off the whole receiver in conversion at 2.41 GHz and 10 MHz."""
    time = columns["time"]
    start, stop = RX_WINDOW_S
    port = tone(time, columns["v(port)"], RF_HZ, start, stop)[0]
    ln = tone(time, columns["v(xdut.ln_p)"] - columns["v(xdut.ln_n)"], RF_HZ, start, stop)[0]
    gate = tone(time, columns["v(xdut.gate_p)"] - columns["v(xdut.gate_n)"], RF_HZ, start, stop)[0]
    current = tone(time, (columns["i(vam_q_p)"] - columns["i(vam_q_n)"]) / 2, RF_HZ, start, stop)[0]
    output = tone(time, columns["v(if_p)"] - columns["v(if_n)"], IF_HZ, start, stop)[0]
    return {"a_rf": ln / port, "divider": gate / ln, "transconductance": current / gate,
            "conversion_ohm": output / current}


def main():
    try:
        header = Path(os.environ["SIGNOFF_HEADER"]).resolve()
        netlist = Path(os.environ["SIGNOFF_NETLIST"])
        workdir = Path(os.environ["SIGNOFF_DIR"]).resolve()
        vdd = float(os.environ["SIGNOFF_VDD"])
    except (KeyError, ValueError) as missing:
        print(f"model: {missing} is not set or not a number", file=sys.stderr)
        return 2
    try:
        jobs = job_count(os.environ)
    except BenchError as error:
        print(f"model: {error}", file=sys.stderr)
        return 2

    try:
        subckts, outside = receiver(netlist)
        subckts[PROBED] = probed_receiver(subckts)
        if subckts[PROBED]["ports"] != DUT_PORTS:
            raise BenchError(f"the probed receiver's ports {' '.join(subckts[PROBED]['ports'])} are not "
                             f"the {' '.join(DUT_PORTS)} of the dut deck")
        probed_netlist = workdir / "model_netlist.sp"
        probed_netlist.write_text(write_netlist(subckts, outside) + "\n")
        group = noise_grouping(subckts)

        def deck(name, template, **values):
            return write_deck(workdir, name, template, {"header": header, "netlist": probed_netlist, **values})

        # block gains first, because the quad's test currents are scaled from them
        gains, division, supply, static_ohm, drive, transfer = parse_blocks(
            run(workdir, deck("model_blocks", "blocks", sweep_v=SWEEP_V, sweep_steps=SWEEP_STEPS)))
        emf_per_tone = emf_amplitude(TONE_DBM)
        code15 = gains[15]
        chain_15 = code15["a_rf"] * code15["divider"] * code15["transconductance"] * code15["port_to_emf"]
        tone_ampere = chain_15 * emf_amplitude(QUAD_TONE_DBM)

        # the quad's transient gives the gate waveform that the phase deck freezes
        def quad_and_phases():
            run(workdir, deck("model_quad", "quad", tone_ampere=f"{tone_ampere:.6g}"))
            columns = read_wrdata(workdir / "quad_tones.txt")
            if not {"v(xdut.lob_p)", "v(xdut.lob_n)"} <= set(columns):
                raise BenchError("the quad's waveform file has no quad gate voltages")
            phases, recorded = noise.gate_phases(columns["time"], columns["v(xdut.lob_p)"],
                                                 columns["v(xdut.lob_n)"], LO_HZ, QUAD_WINDOW_S, PHASES)
            lo_emf = noise.static_drive(transfer, recorded)
            log = run(workdir, deck("model_phases", "phases", emf_p=" ".join(f"{emf:.6f}" for emf, _ in lo_emf),
                                    emf_n=" ".join(f"{emf:.6f}" for _, emf in lo_emf)))
            return columns, phases, recorded, parse_phases(log, PHASES)

        decks = [deck("model_rf_tones", "rf_tones", tone_emf=f"{emf_per_tone:.6g}")]
        decks += [deck(f"model_rx_code{code}", "rx", code=code) for code in CODES]
        with ThreadPoolExecutor(max_workers=jobs) as pool:
            quad_job = pool.submit(quad_and_phases)
            list(pool.map(lambda path: run(workdir, path), decks))
            quad_columns, phases, recorded, (frozen, phase_ohms) = quad_job.result()

        # quad: conversion and intercept
        transimpedance, quad_intercepts, quad_current, quad_ohm = quad_figures(quad_columns)
        commutation = transimpedance / static_ohm

        # conversion gain per code, against the transistors
        # the transconductor's short-circuit current, divided against the quad in conversion
        short_circuit = {}
        eta = {}
        for code in range(16):
            static_division, static_quad = division[code]
            output_ohm = model.output_impedance(static_quad, static_division)
            short_circuit[code] = gains[code]["transconductance"] / abs(static_division)
            eta[code] = model.current_division(output_ohm, quad_ohm)
        model_db = {code: model.db20(model.conversion_gain(
            gains[code]["a_rf"], gains[code]["divider"], short_circuit[code], eta[code],
            commutation, static_ohm)) for code in range(16)}
        receiver_columns = {code: read_wrdata(workdir / f"rx_code{code}.txt") for code in CODES}
        transistor = {code: rx_figures(columns, vdd) for code, columns in receiver_columns.items()}
        in_conversion = {code: conversion_stages(columns) for code, columns in receiver_columns.items()}
        error, worst_code = model.worst_error_db({code: model_db[code] for code in CODES},
                                                 {code: transistor[code]["cg_db"] for code in CODES})

        # noise, the quad's own as the mean of its frozen phases
        rf_low, rf_high, if_hard = (noise.read_noise(workdir / name)
                                    for name in ("noise_rf_low.txt", "noise_rf_high.txt", "noise_if_hard.txt"))
        quad_noise = noise.phase_mean(phases, noise.read_phases(workdir, PHASES))
        result = noise.noise_figure(rf_low, rf_high, if_hard, quad_noise, transimpedance,
                                    static_division=division[15][0], conversion_division=eta[15],
                                    group=group)
        static_noise = result["static_ohm"]
        phase_ohm = noise.phase_conversion(phases, phase_ohms)
        hard_quad = sum(total for device, (total, _) in noise.devices(if_hard).items() if group(device) == "quad")
        mean_quad = sum(total for device, (total, _) in quad_noise.items() if group(device) == "quad")
        gate_error = max(abs((frozen_p - frozen_n) - (gate_p - gate_n))
                         for (frozen_p, frozen_n), (gate_p, gate_n) in zip(frozen, recorded))
        if gate_error > GATE_TOLERANCE_V:
            raise BenchError(f"the frozen phases miss the transient's gate difference by up to "
                             f"{gate_error * 1e3:.2f} mV")
        common_error = max(abs(frozen_p + frozen_n - gate_p - gate_n) / 2
                           for (frozen_p, frozen_n), (gate_p, gate_n) in zip(frozen, recorded))
        rf_excess = result["rf_factor"] - 1
        factor = model.noise_factor(rf_excess, result["factor"] - result["rf_factor"])

        # third order, each stage's worse product in phase as the bound, then each product with its phases
        emf, chain = rf_intercepts(read_wrdata(workdir / "rf_tones.txt"), emf_per_tone)
        # the rf chain ran into the hard-switched quad, so its current is moved to the division in conversion
        in_conversion_scale = eta[15] / abs(division[15][0])
        emf_to_iq = chain_15 * in_conversion_scale
        lnta_intercept = min(intercept for intercept, _ in chain["ln"])
        rf_intercept = min(intercept for intercept, _ in chain["iq"])
        quad_intercept = min(intercept for intercept, _ in quad_intercepts)
        inphase_emf = model.cascade_intercept([(rf_intercept * in_conversion_scale, emf_to_iq),
                                               (quad_intercept, transimpedance)])
        phased_emf = min(model.phased_intercept([(rf * in_conversion_scale, emf_to_iq, rf_phase),
                                                 (quad, transimpedance, quad_phase)])
                         for (rf, rf_phase), (quad, quad_phase) in zip(chain["iq"], quad_intercepts))
        iip3_emf = phased_emf if IIP3_PHASED else inphase_emf
    except (BenchError, NetlistError, MeasureError, model.ModelError, OSError) as error:
        print(f"model: {error}", file=sys.stderr)
        return 1

    print("note: nf_dsb_db is an estimate from .noise of each block in static lo states, because ngspice has "
          f"no periodic noise analysis; the quad's switches, loads and lo buffer count as the mean of {PHASES} "
          "equally spaced phases of the lo period, each with the quad gates held at the voltages of the quad's "
          "transient, referred through its conversion transimpedance; the quad's and the tails' terms are "
          "held against the source current in conversion, through division_code15 and static_division_code15")
    print(f"quad_gate_drive_mv = {drive:.1f}")
    for code in range(16):
        print(f"cg_model_code{code}_db = {model_db[code]:.3f}")
    for code in CODES:
        print(f"cg_transistors_code{code}_db = {transistor[code]['cg_db']:.3f}")
    print(f"worst agreement at code {worst_code}")
    for code in CODES:
        stages = in_conversion[code]
        print(f"note: in conversion at code {code} a_rf {model.db20(stages['a_rf']):.3f} dB "
              f"(model {model.db20(gains[code]['a_rf']):.3f}), divider {model.db20(stages['divider']):.3f} dB "
              f"(model {model.db20(gains[code]['divider']):.3f}), transconductance "
              f"{stages['transconductance'] * 1e3:.3f} mS "
              f"(model {short_circuit[code] * eta[code] * 1e3:.3f}), "
              f"conversion {stages['conversion_ohm']:.2f} ohm (model {transimpedance:.2f})")
    print(f"cg_error_db = {error:.3f}")
    print(f"a_rf_db = {model.db20(code15['a_rf']):.3f}")
    print(f"divider_db = {model.db20(code15['divider']):.3f}")
    for code in CODES:
        print(f"transconductance_code{code}_ms = {short_circuit[code] * 1e3:.3f}")
        print(f"division_code{code} = {eta[code]:.4f}")
        print(f"static_division_code{code} = {abs(division[code][0]):.4f}")
    print(f"quad_input_ohm = {abs(quad_ohm):.2f}")
    print(f"commutation = {commutation:.4f}")
    print(f"static_if_ohm = {static_ohm:.2f}")
    print(f"conversion_ohm = {transimpedance:.2f}")
    print(f"conversion_phases_ohm = {phase_ohm:.2f}")
    print(f"phase_gate_error_mv = {gate_error * 1e3:.2f}")
    print(f"note: the frozen phases hold the quad gates' common mode within {common_error * 1e3:.1f} mV "
          f"of the transient's, and the quad's own noise at {mean_quad / hard_quad:.3f} times its "
          "hard-switched value on average")
    if not math.isclose(static_noise, static_ohm, rel_tol=0.02):
        print(f"note: the noise run's static transimpedance is {static_noise:.2f} ohm")
    print(f"note: nf_dsb_db is referred to a 50 ohm source at 290 K, and the bench's source resistor ran at "
          f"{result['source_kelvin']:.1f} K")
    print(f"nf_rf_chain_db = {10 * math.log10(result['rf_factor']):.3f}")
    print(f"nf_dsb_db = {10 * math.log10(factor):.3f}")
    print(f"iip3_lnta_dbm = {model.available_dbm(lnta_intercept):.3f}")
    print(f"iip3_rf_chain_dbm = {model.available_dbm(rf_intercept):.3f}")
    print(f"iip3_quad_dbm = {model.available_dbm(quad_intercept / emf_to_iq):.3f}")
    print(f"quad_tone_ua = {quad_current * 1e6:.2f}")
    for side, (rf, quad) in zip(("lower", "upper"), zip(chain["iq"], quad_intercepts)):
        print(f"im3_phase_rf_chain_{side}_deg = {math.degrees(rf[1]):.1f}")
        print(f"im3_phase_quad_{side}_deg = {math.degrees(quad[1]):.1f}")
    print(f"iip3_inphase_dbm = {model.available_dbm(inphase_emf):.3f}")
    print(f"iip3_phased_dbm = {model.available_dbm(phased_emf):.3f}")
    print(f"iip3_dbm = {model.available_dbm(iip3_emf):.3f}")
    for (code, frequency, node), value in sorted(supply.items()):
        print(f"supply_{node}_cm_code{code}_{frequency}_db = {value:.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
