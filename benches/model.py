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
BALUN = ROOT / "benches" / "parts" / "balun.sp"
IF_LOAD = ROOT / "benches" / "parts" / "if_load.sp"
STATIC_LO = ROOT / "benches" / "parts" / "static_lo.sp"
PROBED = "squall_rx_probed"
CORE = "rf_core"

LO_HZ = 2400.75e6
TONES_HZ = (2413.125e6, 2417.25e6)
# one 242.4 ns window holds every tone and product on its own bin; the quad's IF takes 100 ns
# to settle after the LO starts, and a window that opens earlier reads its tail as IM3
RF_WINDOW_S = (30e-9, 30e-9 + 1 / 4.125e6)
QUAD_WINDOW_S = (100e-9, 100e-9 + 1 / 4.125e6)
TONE_DBM = -35.0
# the quad alone is driven 10 dB harder than the row's level, where its own IM3 stands
# well clear of the simulator's error and still rises 3 dB for 1 dB
QUAD_TONE_DBM = -35.0
CODES = (0, 15)
# 16 phases put the quad's mean noise 3 % either side of 64, as the crossings fall; 32 come within 0.3 %
PHASES = 32
# lo emf offset a side for the lo buffer's static transfer, well past the 0.447 V of the running lo,
# because the gates' swing at 2.4 GHz comes within 1 % of the static one
SWEEP_V = 0.9
SWEEP_STEPS = 72
GATE_TOLERANCE_V = 5e-3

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


def bench_lines(ports):
    if ports[:12] != ["rf_p", "rf_n", "lo_p", "lo_n", "if_p", "if_n",
                      "gain3", "gain2", "gain1", "gain0", "vdd", "vss"]:
        raise BenchError(f"no bench connection for the ports {' '.join(ports)}")
    lines = [
        "vsupply vdd 0 dc {vdd} ac 0",
        f"xdut {' '.join(ports[:11])} 0 src_p src_n srcq_p srcq_n {PROBED}",
        "vam_q_p src_p srcq_p 0",
        "vam_q_n src_n srcq_n 0",
        "bquad iq 0 v=(i(vam_q_p) - i(vam_q_n)) / 2",
        "xif_load if_p if_n if_load",
    ]
    # gain bits of the code through the driver's series resistance
    for bit in range(4):
        lines += [f"vgain{bit} gain_drive{bit} 0 {{vdd*(floor(code/{2 ** bit}) - 2*floor(code/{2 ** (bit + 1)}))}}",
                  f"rgain{bit} gain_drive{bit} gain{bit} 1k"]
    return lines


def lo_lines(running):
    """0 dBm into 100 ohm differential through dc blocks, or the common mode +-0.4 V held still."""
    if running:
        return ["vlo_p lo_emf_p 0 sin(0 0.4472 {lo_hz})", "vlo_n lo_emf_n 0 sin(0 -0.4472 {lo_hz})",
                "rlo_p lo_emf_p lo_ac_p 50", "rlo_n lo_emf_n lo_ac_n 50",
                "clo_p lo_ac_p lo_p 100p", "clo_n lo_ac_n lo_n 100p"]
    return ["vlo_p lo_emf_p 0 dc 1.55", "vlo_n lo_emf_n 0 dc 0.75",
            "rlo_p lo_emf_p lo_p 50", "rlo_n lo_emf_n lo_n 50"]


def set_code(code):
    return [f"alter vgain{bit} dc = " + ("$&vdd_level" if (code >> bit) & 1 else "0") for bit in range(4)]


def diff(node):
    return f"(v(xdut.{node}_p) - v(xdut.{node}_n))"


def point(frequency):
    return f"lin 1 {megahertz(frequency)} {megahertz(frequency)}"


def blocks_deck():
    """Per-code gains, static transimpedance, supply coupling and noise, quad hard-switched.

    The LO buffer's static transfer, swept last with the LO emf offset equally on both
    sides of its common mode, gives the drive that freezes the quad in phases_deck.
    """
    lines = ["model blocks: ac and noise with the quad hard-switched",
             "* klu breaks .noise, so the solver is pinned", ".options sparse",
             ".param code=15",
             "vsrc emf 0 dc 0 ac 1", "rsrc emf port 50", "xbalun port rf_p rf_n 0 balun",
             "itest srcq_n srcq_p dc 0 ac 0", "isource src_n src_p dc 0 ac 0"]
    lines += lo_lines(False)
    control = [".control", "set wr_vecnames", "set wr_singlescale", "let vdd_level = 0",
               "let quad_re = 0", "let quad_im = 0", "let sweep_index = 0", "let sweep_p = 0",
               "let sweep_n = 0"]
    control += [f".include {STATIC_LO}",
                "op", "let const.vdd_level = v(vdd)",
                "let drive = 1e3 * (v(xdut.lob_p) - v(xdut.lob_n))",
                'echo "model quad_gate_drive_mv $&drive"']
    for code in range(16):
        control += set_code(code)
        control += [f"ac {point(RF_HZ)}",
                    f"let a_rf = mag({diff('ln')} / v(port))",
                    f"let divider = mag({diff('gate')} / {diff('ln')})",
                    f"let transconductance = mag(v(iq) / {diff('gate')})",
                    f"let port_to_emf = mag(v(port) / v(emf))",
                    f'echo "model code {code} a_rf $&a_rf divider $&divider '
                    f'transconductance $&transconductance port_to_emf $&port_to_emf"',
                    "let const.quad_re = real((v(src_p) - v(src_n)) / v(iq))",
                    "let const.quad_im = imag((v(src_p) - v(src_n)) / v(iq))",
                    "alter @vsrc[acmag] = 0", "alter @isource[acmag] = 1",
                    f"ac {point(RF_HZ)}",
                    "let division_re = real(v(iq))", "let division_im = imag(v(iq))",
                    f'echo "model division {code} $&division_re $&division_im $&quad_re $&quad_im"',
                    "alter @isource[acmag] = 0", "alter @vsrc[acmag] = 1"]
        if code in CODES:
            control += ["alter @vsrc[acmag] = 0", "alter @vsupply[acmag] = 1"]
            for frequency in ("1meg", "10meg"):
                control.append(f"ac lin 1 {frequency} {frequency}")
                for node in SUPPLY_NODES:
                    probe = "(v(if_p) + v(if_n)) / 2" if node == "if" else \
                        f"(v(xdut.{node}_p) + v(xdut.{node}_n)) / 2"
                    control.append(f"let coupling = db(mag({probe}))")
                    control.append(f'echo "model supply {code} {frequency} {node} $&coupling"')
            control += ["alter @vsupply[acmag] = 0", "alter @vsrc[acmag] = 1"]
    # code 15 is set last: static transimpedance and noise there
    control += ["alter @vsrc[acmag] = 0", "alter @itest[acmag] = 1",
                f"ac {point(IF_HZ)}",
                "let static_ohm = mag(v(if_p) - v(if_n))",
                'echo "model static_ohm $&static_ohm"',
                "alter @itest[acmag] = 0", "alter @vsrc[acmag] = 1",
                f"noise v(iq) vsrc {point(RF_HZ - 2 * IF_HZ)} 1", "wrdata noise_rf_low.txt all",
                f"noise v(iq) vsrc {point(RF_HZ)} 1", "wrdata noise_rf_high.txt all",
                f"noise v(if_p, if_n) itest {point(IF_HZ)} 1", "wrdata noise_if_hard.txt all"]

    # lo buffer's static transfer
    control += [f"while sweep_index <= {SWEEP_STEPS}",
                f"let const.sweep_p = lo_mid + {SWEEP_V} * (2 * sweep_index / {SWEEP_STEPS} - 1)",
                "let const.sweep_n = 2 * lo_mid - sweep_p",
                "alter vlo_p dc = $&sweep_p", "alter vlo_n dc = $&sweep_n",
                "op",
                "let gate_p = v(xdut.lob_p)", "let gate_n = v(xdut.lob_n)",
                'echo "model transfer $&sweep_p $&sweep_n $&gate_p $&gate_n"',
                "let const.sweep_index = sweep_index + 1",
                "end", ".endc"]
    return lines, control


def phases_deck(drive):
    """Noise and transimpedance at the IF with the quad frozen at each phase of the LO period."""
    lines = ["model phases: the quad frozen along its gate waveform, noise at the if",
             "* klu breaks .noise, so the solver is pinned", ".options sparse",
             ".param code=15",
             "vsrc emf 0 dc 0 ac 0", "rsrc emf port 50", "xbalun port rf_p rf_n 0 balun",
             "itest srcq_n srcq_p dc 0 ac 1"]
    lines += lo_lines(False)
    control = [".control", "set wr_vecnames", "set wr_singlescale"]
    for index, (emf_p, emf_n) in enumerate(drive):
        control += [f"alter vlo_p dc = {emf_p:.6f}", f"alter vlo_n dc = {emf_n:.6f}",
                    "op",
                    "let gate_p = v(xdut.lob_p)", "let gate_n = v(xdut.lob_n)",
                    f'echo "model phase {index} gates $&gate_p $&gate_n"',
                    f"ac {point(IF_HZ)}",
                    "let ohm_re = real(v(if_p) - v(if_n))", "let ohm_im = imag(v(if_p) - v(if_n))",
                    f'echo "model phase {index} ohm $&ohm_re $&ohm_im"',
                    f"noise v(if_p, if_n) itest {point(IF_HZ)} 1",
                    f"wrdata noise_phase{index}.txt all"]
    control.append(".endc")
    return lines, control


def rf_tones_deck():
    """Balun, LNTA and transconductor at code 15 with two tones, the quad hard-switched."""
    lines = ["model rf chain: two tones at the port, the quad hard-switched",
             ".param code=15", f".param tone_emf={emf_amplitude(TONE_DBM):.6g}",
             f"vrf1 rf_emf rf_mid sin(0 {{tone_emf}} {megahertz(TONES_HZ[0])})",
             f"vrf2 rf_mid 0 sin(0 {{tone_emf}} {megahertz(TONES_HZ[1])})",
             "rsrc rf_emf port 50", "xbalun port rf_p rf_n 0 balun"]
    lines += lo_lines(False)
    saved = "v(rf_emf) v(xdut.ln_p) v(xdut.ln_n) i(vam_q_p) i(vam_q_n)"
    control = [".control", "set wr_vecnames", "set wr_singlescale", f".include {STATIC_LO}"]
    control += [f"save {saved}", tran_line(RF_WINDOW_S), f"wrdata rf_tones.txt {saved}", ".endc"]
    return lines, control


def quad_deck(tone_ampere):
    """Quad, loads and LO buffer with the LO running and two test currents at its sources."""
    lines = ["model quad: two test currents into the quad sources, the lo running",
             ".param code=15", f".param lo_hz={megahertz(LO_HZ)}",
             "vsrc emf 0 dc 0", "rsrc emf port 50", "xbalun port rf_p rf_n 0 balun",
             f"itone1 src_n src_p sin(0 {tone_ampere:.6g} {megahertz(TONES_HZ[0])})",
             f"itone2 src_n src_p sin(0 {tone_ampere:.6g} {megahertz(TONES_HZ[1])})"]
    lines += lo_lines(True)
    saved = "v(if_p) v(if_n) v(src_p) v(src_n) i(vam_q_p) i(vam_q_n) v(xdut.lob_p) v(xdut.lob_n)"
    control = [".control", "set wr_vecnames", "set wr_singlescale",
               f"save {saved}", tran_line(QUAD_WINDOW_S), f"wrdata quad_tones.txt {saved}", ".endc"]
    return lines, control


def receiver_deck(code):
    """The whole receiver in conversion at one code, as the rx_tran bench runs it."""
    lines = [f"model transistors: the receiver at code {code}",
             f".param code={code}", f".param lo_hz={megahertz(RF_HZ - IF_HZ)}",
             f"vrf rf_emf 0 sin(0 6.325m {megahertz(RF_HZ)})", "rrf rf_emf port 50",
             "xbalun port rf_p rf_n 0 balun"]
    lines += lo_lines(True)
    saved = ("v(port) v(if_p) v(if_n) i(vsupply) v(xdut.ln_p) v(xdut.ln_n) v(xdut.gate_p) v(xdut.gate_n) "
             "i(vam_q_p) i(vam_q_n)")
    control = [".control", "set wr_vecnames", "set wr_singlescale",
               f"save {saved}", f"tran 10p {RX_WINDOW_S[1] * 1e9:g}n 0 10p", f"wrdata rx_code{code}.txt {saved}",
               ".endc"]
    return lines, control


def tran_line(window):
    start, stop = window
    return f"tran 20p {stop * 1e9 + 0.5:.1f}n {start * 1e9 - 5:.0f}n 20p"


def megahertz(frequency):
    # written out whole, because a tone a few hertz off leaves its bin and leaks into the products
    return f"{frequency / 1e6:.6f}meg"


def emf_amplitude(dbm):
    return math.sqrt(8 * model.SOURCE_OHM * 1e-3 * 10 ** (dbm / 10))


def write_deck(workdir, name, header, netlist_text, ports, deck):
    lines, control = deck
    text = [lines[0], f".include {header}", f".include {BALUN}", f".include {IF_LOAD}",
            netlist_text] + lines[1:] + bench_lines(ports) + control + [".end"]
    path = workdir / f"{name}.sp"
    path.write_text("\n".join(text) + "\n")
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


def rf_intercepts(columns, emf_per_tone):
    """Intercepts of the rf chain at the LNTA output (volts) and at the quad input (amperes)."""
    time = columns["time"]
    start, stop = RF_WINDOW_S
    low, high = TONES_HZ
    products = (2 * low - high, 2 * high - low)
    emf = min(tone(time, columns["v(rf_emf)"], f, start, stop)[0] for f in TONES_HZ)
    if not 0.9 < emf / emf_per_tone < 1.1:
        raise MeasureError(f"the tone emf reads {emf:.4g} V against {emf_per_tone:.4g} V set")
    results = {}
    for name, signal in (("ln", columns["v(xdut.ln_p)"] - columns["v(xdut.ln_n)"]),
                         ("iq", (columns["i(vam_q_p)"] - columns["i(vam_q_n)"]) / 2)):
        intercepts = [model.intercept_amplitude(emf, tone(time, signal, f, start, stop)[0],
                                                tone(time, signal, p, start, stop)[0])
                      for f, p in zip(TONES_HZ, products)]
        results[name] = min(intercepts)
    return emf, results


def quad_figures(columns):
    """Conversion transimpedance and input intercept (amperes) of the quad."""
    time = columns["time"]
    start, stop = QUAD_WINDOW_S
    current = (columns["i(vam_q_p)"] - columns["i(vam_q_n)"]) / 2
    output = columns["v(if_p)"] - columns["v(if_n)"]
    inputs = [tone(time, current, f, start, stop)[0] for f in TONES_HZ]
    outputs = [tone(time, output, f - LO_HZ, start, stop)[0] for f in TONES_HZ]
    low, high = (f - LO_HZ for f in TONES_HZ)
    products = [tone(time, output, f, start, stop)[0] for f in (2 * low - high, 2 * high - low)]
    transimpedance = [o / i for o, i in zip(outputs, inputs)]
    intercept = min(model.intercept_amplitude(i, o, p) for i, o, p in zip(inputs, outputs, products))
    voltage = columns["v(src_p)"] - columns["v(src_n)"]
    impedance = []
    for frequency in TONES_HZ:
        v_amplitude, v_phase = tone(time, voltage, frequency, start, stop)
        i_amplitude, i_phase = tone(time, current, frequency, start, stop)
        impedance.append(v_amplitude / i_amplitude * cmath.exp(1j * (v_phase - i_phase)))
    return sum(transimpedance) / 2, intercept, min(inputs), sum(impedance) / 2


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
        header = Path(os.environ["SIGNOFF_HEADER"])
        netlist = Path(os.environ["SIGNOFF_NETLIST"])
        workdir = Path(os.environ["SIGNOFF_DIR"])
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
        netlist_text = write_netlist(subckts, outside)
        ports = subckts[PROBED]["ports"]
        group = noise_grouping(subckts)

        def deck(name, content):
            return write_deck(workdir, name, header, netlist_text, ports, content)

        # block gains first, because the quad's test currents are scaled from them
        gains, division, supply, static_ohm, drive, transfer = parse_blocks(
            run(workdir, deck("model_blocks", blocks_deck())))
        emf_per_tone = emf_amplitude(TONE_DBM)
        code15 = gains[15]
        chain_15 = code15["a_rf"] * code15["divider"] * code15["transconductance"] * code15["port_to_emf"]
        tone_ampere = chain_15 * emf_amplitude(QUAD_TONE_DBM)

        # the quad's transient gives the gate waveform that the phase deck freezes
        def quad_and_phases():
            run(workdir, deck("model_quad", quad_deck(tone_ampere)))
            columns = read_wrdata(workdir / "quad_tones.txt")
            if not {"v(xdut.lob_p)", "v(xdut.lob_n)"} <= set(columns):
                raise BenchError("the quad's waveform file has no quad gate voltages")
            phases, recorded = noise.gate_phases(columns["time"], columns["v(xdut.lob_p)"],
                                                 columns["v(xdut.lob_n)"], LO_HZ, QUAD_WINDOW_S, PHASES)
            log = run(workdir, deck("model_phases", phases_deck(noise.static_drive(transfer, recorded))))
            return columns, phases, recorded, parse_phases(log, PHASES)

        decks = [deck("model_rf_tones", rf_tones_deck())]
        decks += [deck(f"model_rx_code{code}", receiver_deck(code)) for code in CODES]
        with ThreadPoolExecutor(max_workers=jobs) as pool:
            quad_job = pool.submit(quad_and_phases)
            list(pool.map(lambda path: run(workdir, path), decks))
            quad_columns, phases, recorded, (frozen, phase_ohms) = quad_job.result()

        # quad: conversion and intercept
        transimpedance, quad_intercept, quad_current, quad_ohm = quad_figures(quad_columns)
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

        # third order
        emf, chain = rf_intercepts(read_wrdata(workdir / "rf_tones.txt"), emf_per_tone)
        # the rf chain ran into the hard-switched quad, so its current is moved to the division in conversion
        in_conversion_scale = eta[15] / abs(division[15][0])
        emf_to_iq = chain_15 * in_conversion_scale
        iip3_emf = model.cascade_intercept([(chain["iq"] * in_conversion_scale, emf_to_iq),
                                            (quad_intercept, transimpedance)])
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
    print(f"nf_rf_chain_db = {10 * math.log10(result['rf_factor']):.3f}")
    print(f"nf_dsb_db = {10 * math.log10(factor):.3f}")
    print(f"iip3_lnta_dbm = {model.available_dbm(chain['ln']):.3f}")
    print(f"iip3_rf_chain_dbm = {model.available_dbm(chain['iq']):.3f}")
    print(f"iip3_quad_dbm = {model.available_dbm(quad_intercept / emf_to_iq):.3f}")
    print(f"quad_tone_ua = {quad_current * 1e6:.2f}")
    print(f"iip3_dbm = {model.available_dbm(iip3_emf):.3f}")
    for (code, frequency, node), value in sorted(supply.items()):
        print(f"supply_{node}_cm_code{code}_{frequency}_db = {value:.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
