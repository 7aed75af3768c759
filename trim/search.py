#!/usr/bin/env python3
"""Production offset trim of the Eupra channel, run as the offset bench."""

import argparse
import math
import os
import re
import subprocess
import sys

BITS = 5
MIDSCALE = 1 << (BITS - 1)
TRIM_TEMP = 27.0
TRIM_VDD = 1.8
PHASES = ("lo_p_high", "lo_n_high")
COMMON_MODE = 0.45
COMMON_MODE_RANGE = 0.3
LO_FREQUENCY = 2.45e9
LO_EDGE = 50e-12
LO_CYCLES = 220
LO_AVERAGED = 60

# an operating point that source stepping alone could not find
FALLBACK = re.compile(r"source stepping failed|transient op", re.IGNORECASE)

# lines that void a step: errors, aborted analyses, a missing vector, and
# the transient fallback, because a transient op can settle a latched state
FAILURES = re.compile(
    r"error|aborted|transient op|checkvalid|singular|timestep too small|"
    r"no such|not converge|iteration limit|fatal",
    re.IGNORECASE,
)


class TrimError(RuntimeError):
    pass


def worst(values):
    values = list(values)
    if not values:
        raise TrimError("no values to compare")
    for value in values:
        if not math.isfinite(value):
            raise TrimError(f"non-finite offset {value}")
    return max(abs(value) for value in values)


def search_code(measure, bits=BITS):
    """Return the code whose offset is nearest zero for a rising offset(code)."""
    seen = {}

    def offset(code):
        if code not in seen:
            value = measure(code)
            if not math.isfinite(value):
                raise TrimError(f"non-finite offset {value} at code {code}")
            seen[code] = value
        return seen[code]

    # successive approximation, keeps the largest code still below zero
    code = 0
    for bit in reversed(range(bits)):
        trial = code | (1 << bit)
        if offset(trial) < 0:
            code = trial

    # the search stops below the crossing, so the code above can be nearer
    candidates = [code]
    if code + 1 < (1 << bits):
        candidates.append(code + 1)
    return min(candidates, key=lambda candidate: (abs(offset(candidate)), candidate))


def parse_value(text, name):
    values = re.findall(rf"^{re.escape(name)}\s*=\s*(\S+)\s*$", text, re.MULTILINE)
    if len(values) != 1:
        raise TrimError(f"expected one value of {name}, found {len(values)}")
    try:
        value = float(values[0])
    except ValueError:
        raise TrimError(f"unreadable value of {name}: {values[0]!r}") from None
    if not math.isfinite(value):
        raise TrimError(f"non-finite value of {name}: {values[0]}")
    return value


def check_output(text, step, commands=()):
    for line in text.splitlines():
        prompt = re.match(r"ngspice \d+ -> (.*)$", line)
        if prompt and prompt.group(1).strip() in commands:
            continue
        if FAILURES.search(line):
            raise TrimError(f"ngspice failed at {step}: {line.strip()}")


class Session:
    """One ngspice process in pipe mode, so a sample keeps its mismatch draw."""

    def __init__(self, program, deck, log):
        self.log = log
        self.count = 0
        folder = os.path.dirname(os.path.abspath(deck))

        # pipe mode keeps a command history in HOME, so HOME moves to the run folder
        self.process = subprocess.Popen(
            ["stdbuf", "-oL", program, "-p"],
            cwd=folder,
            env=dict(os.environ, HOME=folder),
            stdin=subprocess.PIPE,
            stdout=subprocess.PIPE,
            stderr=subprocess.STDOUT,
            text=True,
        )
        # Gmin stepping takes about five times as long as source stepping on this channel, so
        # each step starts with source stepping alone and falls back to gmin stepping.
        self.run(["set num_threads=1", f"source {os.path.abspath(deck)}", "option klu",
                  "option gminsteps=0"], "loading the deck")

    def run(self, commands, step):
        """Runs one step; a step whose operating point fell back is run again with gmin stepping."""
        text = self.send(commands, step)
        if FALLBACK.search(text):
            text = self.send(["option gminsteps=1"] + commands + ["option gminsteps=0"],
                             step + ", again with gmin stepping")
        check_output(text, step, commands)
        return text

    def send(self, commands, step):
        self.count += 1
        marker = f"@@done {self.count}"
        try:
            self.process.stdin.write("\n".join(commands + [f"echo {marker}"]) + "\n")
            self.process.stdin.flush()
        except BrokenPipeError:
            raise TrimError(f"ngspice exited before {step}") from None

        lines = []
        while True:
            line = self.process.stdout.readline()
            if not line:
                self.log.write("".join(lines))
                raise TrimError(f"ngspice exited during {step}")
            if line.rstrip("\n") == marker:
                break
            lines.append(line)
        text = "".join(lines)
        self.log.write(f"# {step}\n{text}")
        self.log.flush()
        return text

    def close(self):
        if self.process.poll() is None:
            try:
                self.process.stdin.write("quit\n")
                self.process.stdin.close()
            except BrokenPipeError:
                pass
            self.process.wait()


class Channel:
    """The channel on its testbench, driven through source alters."""

    def __init__(self, session):
        self.session = session
        self.temp = None
        self.vdd = None
        self.held = {}

    def condition(self, temp, vdd):
        self.temp = temp
        self.vdd = vdd

    def offset(self, code, phase):
        """Held-mixer offset, measured once for each code, phase and condition of the sample."""
        key = (code, phase, self.temp, self.vdd)
        if key not in self.held:
            self.held[key] = self.held_offset(code, phase)
        return self.held[key]

    def held_offset(self, code, phase):
        lo_p, lo_n = (self.vdd, 0.0) if phase == PHASES[0] else (0.0, self.vdd)
        analysis = [
            f"alter vlo_p dc = {lo_p:g}",
            f"alter vlo_n dc = {lo_n:g}",
            "destroy all",
            "op",
            "let offset = v(if_p) - v(if_n)",
            "let common = (v(if_p) + v(if_n)) / 2",
        ]
        return self.measure(code, analysis, phase)

    def running_offset(self, code):
        """Differential output with the lo running, averaged over its last cycles."""
        period = 1 / LO_FREQUENCY
        stop = LO_CYCLES * period
        start = (LO_CYCLES - LO_AVERAGED) * period
        analysis = [
            f"alter @vlo_p[pulse] = [ {lo_pulse(self.vdd)} ]",
            f"alter @vlo_n[pulse] = [ {lo_pulse(self.vdd, inverted=True)} ]",
            "destroy all",
            f"tran 10p {stop:g}",
            "let difference = v(if_p) - v(if_n)",
            "let middle = (v(if_p) + v(if_n)) / 2",
            f"meas tran mean_difference avg difference from={start:g} to={stop:g}",
            f"meas tran mean_middle avg middle from={start:g} to={stop:g}",
            "let offset = mean_difference",
            "let common = mean_middle",
        ]
        return self.measure(code, analysis, "lo running")

    def measure(self, code, analysis, phase):
        """Sets the condition and the code, runs the analysis and reads offset and common."""
        vdd = self.vdd
        commands = [
            f"option temp={self.temp:g}",
            f"alter vsupply dc = {vdd:g}",
            f"alter @v.xdrive.vreference[dc] = {vdd:g}",
        ]
        for bit in range(BITS):
            level = vdd if code >> bit & 1 else 0.0
            commands.append(f"alter vtrim{bit} dc = {level:g}")

        # old plots go first, so that a failed analysis cannot leave a stale offset
        commands += analysis + ["print offset", "print common"]
        step = f"code {code:05b}, {phase}, {self.temp:g} C, {vdd:g} V"
        text = self.session.run(commands, step)
        value = parse_value(text, "offset") * 1e3
        common = parse_value(text, "common")
        self.session.log.write(f"# offset_mv = {value:.6g}, common_v = {common:.4g} at {step}\n")

        # a latched amplifier reads as a small offset, so it must not pass as one
        if abs(common - COMMON_MODE) > COMMON_MODE_RANGE:
            raise TrimError(f"output common mode {common:.3f} V out of range at {step}")
        return value

    def worst_offset(self, code):
        return worst(self.offset(code, phase) for phase in PHASES)

    def mean_offset(self, code):
        return sum(self.offset(code, phase) for phase in PHASES) / len(PHASES)


def lo_pulse(vdd, inverted=False):
    """Arguments of one lo phase's pulse source, 0 to vdd, or vdd to 0 when inverted."""
    period = 1 / LO_FREQUENCY
    first, second = (vdd, 0) if inverted else (0, vdd)
    return f"{first:g} {second:g} 0 {LO_EDGE:g} {LO_EDGE:g} {period / 2 - LO_EDGE:g} {period:g}"


def write_deck(path, header, netlist, channel, drive):
    vdd = TRIM_VDD
    codes = " ".join(f"trim{bit}_source" for bit in reversed(range(BITS)))
    lines = [
        "eupra offset trim",
        f".include {header}",
        f".include {netlist}",
        f".include {channel}",
        f".include {drive}",
        "xdut rf_in lo_p lo_n if_p if_n ibias trim4 trim3 trim2 trim1 trim0 vdd vss eupra",
        "xdrive rf_in lo_p lo_n if_p if_n ibias trim4 trim3 trim2 trim1 trim0 vdd",
        f"+ rf_source lo_p_source lo_n_source {codes} eupra_drive",
        f"vsupply vdd 0 {vdd:g}",
        "vground vss 0 0",
        "vrf rf_source 0 0",
        f"vlo_p lo_p_source 0 dc {vdd:g} pulse({lo_pulse(vdd)})",
        f"vlo_n lo_n_source 0 dc 0 pulse({lo_pulse(vdd, inverted=True)})",
    ]
    for bit in range(BITS):
        level = vdd if MIDSCALE >> bit & 1 else 0.0
        lines.append(f"vtrim{bit} trim{bit}_source 0 {level:g}")
    lines.append(".end")
    with open(path, "w") as deck:
        deck.write("\n".join(lines) + "\n")


def environment(name):
    value = os.environ.get(name)
    if not value:
        raise TrimError(f"{name} is not set")
    return value


def trim(channel, temp, vdd, running=False):
    channel.condition(TRIM_TEMP, TRIM_VDD)
    code = search_code(channel.mean_offset)
    residual = channel.worst_offset(code)

    channel.condition(temp, vdd)
    if running:
        # the dac feeds the tia's virtual ground, so its step is the same held and running, and
        # half scale is reached from the running figure without a second transient
        trimmed = channel.running_offset(code)
        step = channel.mean_offset(code) - channel.mean_offset(MIDSCALE)
        return {
            "running_trimmed_mv": abs(trimmed),
            "running_untrimmed_mv": abs(trimmed - step),
            "code": code,
            "residual_mv": residual,
        }
    return {
        "trimmed_mv": channel.worst_offset(code),
        "untrimmed_mv": channel.worst_offset(MIDSCALE),
        "code": code,
        "residual_mv": residual,
    }


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--channel", default="cells/eupra.spice")
    parser.add_argument("--drive", default="benches/drive.sp")
    parser.add_argument("--ngspice", default="ngspice")
    parser.add_argument("--lo-running", action="store_true",
                        help="measure the trimmed channel with the lo running instead of held")
    args = parser.parse_args(argv)

    try:
        folder = environment("SIGNOFF_DIR")
        header = os.path.abspath(environment("SIGNOFF_HEADER"))
        netlist = os.path.abspath(environment("SIGNOFF_NETLIST"))
        temp = float(environment("SIGNOFF_TEMP"))
        vdd = float(environment("SIGNOFF_VDD"))
        channel_file = os.path.abspath(args.channel)
        drive_file = os.path.abspath(args.drive)
        for path in (header, netlist, channel_file, drive_file):
            if not os.path.isfile(path):
                raise TrimError(f"missing file {path}")

        os.makedirs(folder, exist_ok=True)
        deck = os.path.join(folder, "trim.sp")
        write_deck(deck, header, netlist, channel_file, drive_file)
        with open(os.path.join(folder, "trim.log"), "w") as log:
            session = Session(args.ngspice, deck, log)
            try:
                figures = trim(Channel(session), temp, vdd, args.lo_running)
            finally:
                session.close()
    except (TrimError, OSError, ValueError) as error:
        print(f"trim search failed: {error}", file=sys.stderr)
        return 1

    for name, value in figures.items():
        print(f"{name} = {value}" if name == "code" else f"{name} = {value:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
