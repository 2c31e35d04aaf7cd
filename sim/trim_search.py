# ------------------------------------------------------------------------------
# trim_search.py
# Aimed threshold searches at many codes in one ngspice
# ------------------------------------------------------------------------------

import queue
import subprocess
import threading
import time
from pathlib import Path

from sim import bisect, corners, spice, threshold, trim_dac

LEAD = threshold.AIMED_LEAD


class Session:
    """ngspice in pipe mode on one deck, fed control lines and read back up to a marker."""

    def __init__(self, deck, folder, name, minutes=30):
        self.folder = Path(folder).resolve()
        self.folder.mkdir(parents=True, exist_ok=True)
        self.name = name
        self.minutes = minutes
        path = self.folder / f"{name}.sp"
        path.write_text(deck)
        environment = spice.spice_environment(self.folder / "spiceinit")
        self.process = subprocess.Popen(["ngspice", "-p", path.name], cwd=self.folder, env=environment,
                                        stdin=subprocess.PIPE, stdout=subprocess.PIPE, stderr=subprocess.STDOUT,
                                        text=True, bufsize=1)
        self.log = open(self.folder / f"{name}.log", "w")
        self.lines = queue.Queue()
        self.count = 0

        # a reader thread, so a silent ngspice meets the time-out instead of a blocked read
        self.reader = threading.Thread(target=self.read, daemon=True)
        self.reader.start()

    def read(self):
        for line in self.process.stdout:
            self.lines.put(line)
        self.lines.put(None)

    def run(self, lines):
        """Output of the lines, which fails on any ngspice error in it."""
        self.count += 1
        marker = f"session step {self.count} done"
        self.process.stdin.write("\n".join(lines + [f'echo "{marker}"']) + "\n")
        self.process.stdin.flush()
        deadline = time.monotonic() + self.minutes * 60
        output = []
        while True:
            try:
                line = self.lines.get(timeout=max(0.0, deadline - time.monotonic()))
            except queue.Empty:
                self.close()
                raise spice.SimulationError(f"{self.name}: ngspice ran past {self.minutes} min") from None
            if line is None:
                self.log.flush()
                raise spice.SimulationError(f"{self.name}: ngspice ended early (see {self.log.name})")
            self.log.write(line)
            if line.strip() == marker:
                break
            output.append(line)
        self.log.flush()
        text = "".join(output)
        failure = spice.FAILURE.search(text)
        if failure:
            raise spice.SimulationError(f"{self.name}: {failure.group(0).strip()} (see {self.log.name})")
        return text

    def close(self):
        if self.process.poll() is None:
            try:
                self.process.stdin.write("quit\n")
                self.process.stdin.flush()
                self.process.wait(timeout=30)
            except (BrokenPipeError, subprocess.TimeoutExpired):
                self.process.kill()
                self.process.wait()
        self.log.close()

    def __enter__(self):
        return self

    def __exit__(self, *error):
        self.close()


# ------------------------------------------------------------------------------
# Searches
# ------------------------------------------------------------------------------

def bank_deck(corner, input_c, lead=LEAD):
    # clocks and droop of an aimed search, the codes set by each search
    lines = ["slicer bank aimed threshold searches over the trim codes"]
    lines += threshold.bank_netlist((trim_dac.HELD_CODE,) * 4, corner, first_edge=threshold.aimed_first_edge(lead),
                                    lead=lead, input_c=input_c)
    lines += ["", ".option gminsteps=0", ".end"]
    return "\n".join(lines) + "\n"


def code_lines(code, corner, predictions, widths, gains, learnt, tmax, lead=LEAD):
    """Control lines of one aimed search with every slicer at code, from a fresh operating point."""
    vdd = corners.corner(corner)["vdd"]
    first_edge = threshold.aimed_first_edge(lead)

    # reset ends the last search's paused transient and undoes its codes, and
    # keeps the mismatch drawn when the deck was read. The vectors are made
    # again in the constants plot, so none of the last search's values leak in.
    lines = ["destroy all", "delete all", "reset", "setplot const"]
    lines += [line for name in threshold.SLICERS for line in trim_dac.set_code(name, code, vdd)]
    lines += bisect.aimed_control(predictions, widths, vdd, bisect.aim_length(first_edge=first_edge),
                                  threshold.output_waveforms(), tmax=tmax, first_edge=first_edge, gains=gains,
                                  learnt=learnt)
    return lines


class Searches:
    """One ngspice holding the slicer bank, searched at one code after another."""

    def __init__(self, corner, seed, files, folder, input_c, name="trim_search"):
        self.corner = corner
        self.vdd = corners.corner(corner)["vdd"]
        self.steps = threshold.TIME_STEPS.get(corner, threshold.DEFAULT_STEPS)
        self.session = Session(threshold.compose(bank_deck(corner, input_c), seed, files), folder, name)
        self.gains, self.learnt = None, None
        self.tests = {}

    def search(self, code, predictions, widths):
        """Thresholds at code, four slicers together. A search that ngspice aborts runs again at a shorter step."""
        for attempt, tmax in enumerate(self.steps):
            try:
                text = self.session.run(code_lines(code, self.corner, predictions, widths, self.gains, self.learnt,
                                                   tmax))
                break
            except spice.SimulationError:
                if attempt == len(self.steps) - 1 or self.session.process.poll() is not None:
                    raise
        found, records = bisect.thresholds(text, list(predictions), self.vdd)

        # probe gains learnt at one code carry to the next
        self.gains, self.learnt = bisect.probe_gains(text)
        self.tests[code] = self.tests.get(code, 0) + len(records)
        return found

    def close(self):
        self.session.close()

    def __enter__(self):
        return self

    def __exit__(self, *error):
        self.close()
