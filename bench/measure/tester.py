"""ngspice as a tester: stop, change a source, resume"""

import subprocess
from pathlib import Path

from .waves import WaveError, read_wrdata

COLLAPSED = "Timestep too small"
PROBLEMS = ("Error", "error:", "failed to load", COLLAPSED)


class Collapsed(WaveError):
    """The transient's time step collapsed."""


class Transient:
    """One transient in ngspice's pipe mode, paused and resumed by the bench.

    The deck holds no .control section. Every command is followed by an echo
    of a marker, and the output is read up to that marker, so each call
    returns once ngspice has finished it. The whole output goes to NAME.log.
    """

    def __init__(self, folder, name, deck, end, save, step="0.1n", largest="50p"):
        self.folder = Path(folder)
        self.name = name
        self.end = end
        self.tran = f"tran {step} {end:.6e} 0 {largest}"
        self.started = False
        self.count = 0
        (self.folder / f"{name}.sp").write_text(deck)
        self.log = open(self.folder / f"{name}.log", "w")
        self.process = subprocess.Popen(
            ["ngspice", "-p", f"{name}.sp"], cwd=self.folder, text=True,
            stdin=subprocess.PIPE, stdout=subprocess.PIPE, stderr=subprocess.STDOUT)
        self.command("set num_threads=1", "save " + " ".join(save))

    def command(self, *lines):
        """Send lines and return what ngspice printed for them."""
        self.count += 1
        marker = f"tester_done_{self.count}"
        try:
            self.process.stdin.write("\n".join(lines + (f"echo {marker}",)) + "\n")
            self.process.stdin.flush()
        except BrokenPipeError:
            raise WaveError(f"ngspice stopped before '{lines[0]}', see {self.log.name}") from None
        output = []
        for line in self.process.stdout:
            self.log.write(line)
            if line.strip() == marker:
                break
            output.append(line)
        else:
            self.log.flush()
            raise WaveError(f"ngspice ended during '{lines[0]}', see {self.log.name}")
        self.log.flush()
        text = "".join(output)
        if COLLAPSED in text:
            raise Collapsed(f"{self.name}: the time step collapsed, see {self.log.name}")
        for problem in PROBLEMS:
            if problem in text:
                raise WaveError(f"{self.name}: ngspice reported '{problem}', see {self.log.name}")
        return text

    def run_to(self, stop=None):
        """Run the transient on to stop seconds and pause there, or to its
        end without stop."""
        if stop is not None and not stop < self.end:
            raise ValueError(f"a pause at {stop:.4g} s lies past the end at {self.end:.4g} s")
        pause = (f"stop when time > {stop:.6e}",) if stop is not None else ()
        if self.started:
            self.command("delete all", *pause, "resume")
        else:
            self.started = True
            self.command(*pause, self.tran)

    def alter(self, source, value):
        """Set a source's DC value."""
        self.command(f"alter {source} dc={value:.6g}")

    def waves(self, nodes, table):
        """Every saved point of nodes so far, as read_wrdata gives them."""
        self.command(f"wrdata {table} " + " ".join(nodes))
        return read_wrdata(self.folder / table, [node.split(".")[-1] for node in nodes])

    def kill(self):
        """End ngspice after a failure."""
        self.process.kill()
        self.process.wait()
        self.log.close()

    def close(self):
        """Print the CPU time and end ngspice."""
        self.command("rusage time")
        self.process.stdin.write("quit\n")
        self.process.stdin.close()
        self.log.write(self.process.stdout.read())
        self.log.close()
        if self.process.wait():
            raise WaveError(f"ngspice exited with {self.process.returncode}, see {self.log.name}")
