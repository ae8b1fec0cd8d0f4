import os
import sys


def ngspice_ancestor():
    """User plus system seconds of the nearest ngspice process above this one."""
    pid = os.getppid()
    while pid > 1:
        with open(f"/proc/{pid}/stat") as handle:
            text = handle.read()
        name = text[text.index("(") + 1:text.rindex(")")]
        fields = text[text.rindex(")") + 2:].split()
        if name == "ngspice":
            return (int(fields[11]) + int(fields[12])) / os.sysconf("SC_CLK_TCK")
        pid = int(fields[1])
    raise LookupError("no ngspice process runs this script")


if __name__ == "__main__":
    try:
        print(f"CPU time of the simulation: {ngspice_ancestor():.1f} s")
    except (LookupError, OSError, ValueError) as error:
        sys.exit(f"cpu_time: {error}")
