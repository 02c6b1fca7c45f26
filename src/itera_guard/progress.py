"""Progress lines for long runs: `[stage] what: done/total label (elapsed s)`, so a user of `make lib`
sees where the build is. Thread-safe; a line at most every `every` seconds, and always the last one."""
from __future__ import annotations

import sys
import threading
import time


class Progress:
    def __init__(self, stage: str, what: str, total: int, every: float = 10.0, stream=None):
        self.stage, self.what, self.total, self.every = stage, what, int(total), every
        self.stream = stream or sys.stdout
        self.done = 0
        self.t0 = self._last = time.monotonic()
        self._lock = threading.Lock()
        self._say(f"{self.total} to run")

    def _say(self, text: str) -> None:
        print(f"[{self.stage}] {self.what}: {text} ({time.monotonic() - self.t0:.0f} s)", file=self.stream,
              flush=True)

    def step(self, label: str = "") -> None:
        """One more item done (label: the cell, corner or point just finished)."""
        with self._lock:
            self.done += 1
            now = time.monotonic()
            if self.done == self.total or now - self._last >= self.every:
                self._last = now
                self._say(f"{self.done}/{self.total} done" + (f", last {label}" if label else ""))
