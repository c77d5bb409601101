#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# follow.py -- run a command and print a log file as it grows
# ----------------------------------------------------------------------------
"""follow.py LOG COMMAND...: runs COMMAND and prints each line written to LOG
while it runs, since signoff keeps a bench's own lines until it ends. Exits
with the command's status."""
import pathlib
import subprocess
import sys
import time


def main():
    if len(sys.argv) < 3:
        print("usage: follow.py LOG COMMAND...", file=sys.stderr)
        return 2
    log = pathlib.Path(sys.argv[1])
    log.unlink(missing_ok=True)
    process = subprocess.Popen(sys.argv[2:])
    offset = 0
    while True:
        running = process.poll() is None
        if log.exists():
            with log.open() as handle:
                handle.seek(offset)
                text = handle.read()
            # whole lines only, the rest on the next pass
            if running and "\n" in text:
                text = text[:text.rindex("\n") + 1]
            elif running:
                text = ""
            offset += len(text.encode())
            sys.stdout.write(text)
            sys.stdout.flush()
        if not running:
            return process.returncode
        time.sleep(1)


if __name__ == "__main__":
    sys.exit(main())
