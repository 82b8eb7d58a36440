"""CPU seconds of the ngspice run that calls this script"""

import os
import sys


def parent(pid):
    with open(f"/proc/{pid}/stat") as stream:
        return int(stream.read().rsplit(")", 1)[1].split()[1])


def command(pid):
    with open(f"/proc/{pid}/comm") as stream:
        return stream.read().strip()


def cpu_seconds(pid):
    """User and system time of a process, from fields 14 and 15 of its stat."""
    with open(f"/proc/{pid}/stat") as stream:
        fields = stream.read().rsplit(")", 1)[1].split()
    return (int(fields[11]) + int(fields[12])) / os.sysconf("SC_CLK_TCK")


def main():
    # ngspice's shell command starts a shell, which starts this script
    pid = os.getppid()
    while pid > 1 and command(pid) != "ngspice":
        pid = parent(pid)
    if pid <= 1:
        print("error: no ngspice process above this one", file=sys.stderr)
        return 1
    print(f"cpu_s = {cpu_seconds(pid):.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
