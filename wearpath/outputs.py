"""Output sets"""

from __future__ import annotations

import os
import shutil
import signal
import tempfile
import threading
from pathlib import Path

# Hold these signals back while a set is put in place
HELD_SIGNALS = {signal.SIGINT, signal.SIGTERM}


class OutputSet:
    """Write a run's outputs beside the build, then put them in place together.

    Every file is first written under a staging folder in the build folder, so
    that each rename stays on one file system. SIGINT and SIGTERM are held back
    while the files are renamed into place, so a signal leaves either the
    previous set or the new one whole, and is handled once the set stands.
    SIGKILL or a power cut during the renames can still leave a mix. Python runs
    signal handlers in the main thread alone, so a set put in place from another
    thread is not guarded.
    """

    def __init__(self, build: Path):
        self.build = Path(build).resolve()
        self.build.mkdir(parents=True, exist_ok=True)
        self.staging = Path(tempfile.mkdtemp(prefix=".staging-", dir=self.build))
        self.staged: dict[Path, Path] = {}
        self.stale: list[Path] = []

    def __enter__(self) -> OutputSet:
        return self

    def __exit__(self, *exception) -> None:
        self.close()

    def path(self, final: Path) -> Path:
        """Give the staged path to write in place of a final path under the build folder."""
        final = Path(final).resolve()
        staged = self.staging / final.relative_to(self.build)
        staged.parent.mkdir(parents=True, exist_ok=True)
        self.staged[final] = staged
        return staged

    def remove(self, final: Path) -> None:
        """Remove a file when the set is put in place, unless the set writes it."""
        self.stale.append(Path(final).resolve())

    def commit(self) -> None:
        """Rename every staged file into place and remove the stale ones, with signals held back."""
        for final, staged in self.staged.items():
            if not staged.is_file():
                raise FileNotFoundError(2, "a staged output was never written", str(final))
        held = hold_signals()
        try:
            for final, staged in self.staged.items():
                final.parent.mkdir(parents=True, exist_ok=True)
                os.replace(staged, final)
            for stale in self.stale:
                if stale not in self.staged:
                    stale.unlink(missing_ok=True)
        finally:
            release_signals(*held)

    def close(self) -> None:
        """Remove the staging folder and whatever it still holds."""
        shutil.rmtree(self.staging, ignore_errors=True)


def hold_signals() -> tuple[dict, list[int]]:
    """Record SIGINT and SIGTERM instead of handling them, from the main thread."""
    received: list[int] = []
    if threading.current_thread() is not threading.main_thread():
        return {}, received
    previous = {number: signal.signal(number, lambda number, frame: received.append(number)) for number in HELD_SIGNALS}
    return previous, received


def release_signals(previous: dict, received: list[int]) -> None:
    """Restore the handlers, then raise the first signal that arrived meanwhile."""
    for number, handler in previous.items():
        signal.signal(number, handler)
    if received:
        signal.raise_signal(received[0])
