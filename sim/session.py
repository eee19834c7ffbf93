"""An ngspice process in pipe mode, driven a command at a time."""

import os
import select
import subprocess
from pathlib import Path

from sim import ngspice

REPLY_TIMEOUT_S = 600
MAX_READS = 100000
# at most the pipe's atomic write, so a write never blocks once select allows it
PIPE_CHUNK = 4096


def figures(reply, name):
    """Values printed as 'name = number' in a reply."""
    return [number for found, number in ngspice.parse_figures(reply) if found == name]


class Session:
    def __init__(self, deck, folder, name="production"):
        self.folder = Path(folder)
        self.folder.mkdir(parents=True, exist_ok=True)
        (self.folder / ".spiceinit").write_text(ngspice.spiceinit())
        (self.folder / f"{name}.sp").write_text(deck)
        self.log = open(self.folder / f"{name}.log", "w")
        self.count = 0
        try:
            self.process = subprocess.Popen(
                ["ngspice", "-p", f"{name}.sp"],
                cwd=self.folder, stdin=subprocess.PIPE, stdout=subprocess.PIPE, stderr=subprocess.STDOUT,
                env={**os.environ, "HOME": str(self.folder)},
            )
        except FileNotFoundError:
            self.log.close()
            raise ngspice.SimError("ngspice is not on the PATH") from None

    def __enter__(self):
        return self

    def __exit__(self, *exception):
        self.close()

    def close(self):
        if self.process.poll() is None:
            try:
                self.process.stdin.write(b"quit\n")
                self.process.stdin.flush()
                self.process.wait(timeout=30)
            except (BrokenPipeError, subprocess.TimeoutExpired):
                self.process.kill()
                self.process.wait()
        self.log.close()

    def command(self, text):
        """Run one or more commands and return what ngspice printed."""
        self.count += 1
        marker = f"session_done_{self.count}"
        pending = f"{text}\necho {marker}\n".encode()

        # Read the raw pipe, because a buffered reader can hold lines that select
        # cannot see. A long command is written in pieces while the reply is
        # read, since ngspice stops reading once its own output pipe is full.
        received = b""
        stream = self.process.stdout.fileno()
        sink = self.process.stdin.fileno()
        for _ in range(MAX_READS):
            if not pending and marker.encode() + b"\n" in received:
                break
            ready, writable, _ = select.select([stream], [sink] if pending else [], [], REPLY_TIMEOUT_S)
            if not ready and not writable:
                raise ngspice.SimError(f"ngspice gave no answer in {REPLY_TIMEOUT_S} s to '{text}'")
            if writable:
                try:
                    written = os.write(sink, pending[:PIPE_CHUNK])
                except BrokenPipeError:
                    raise ngspice.SimError(f"ngspice stopped before '{text.splitlines()[0]}'") from None
                pending = pending[written:]
            if not ready:
                continue
            chunk = os.read(stream, 65536)
            if not chunk:
                self.log.write(received.decode(errors="replace"))
                raise ngspice.SimError(f"ngspice exited during '{text}': {received.decode(errors='replace')[-400:]}")
            received += chunk
        else:
            raise ngspice.SimError(f"ngspice output for '{text}' never ended")

        reply = received.decode(errors="replace").split(marker + "\n")[0]
        self.log.write(reply)
        self.log.flush()
        bad = [line for line in reply.splitlines() if ngspice.FAILURE.search(line)]
        if bad:
            raise ngspice.SimError(f"ngspice failed on '{text.splitlines()[0]}': {bad[0].strip()}")
        return reply

    def value(self, commands, name):
        found = figures(self.command(commands), name)
        if not found:
            raise ngspice.SimError(f"ngspice printed no value of {name} for '{commands.splitlines()[0]}'")
        return found[-1]
