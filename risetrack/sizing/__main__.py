import sys

from . import delay, gmid, preamp, ron, summary
from .spice import main_wrapper


def body(out, workdir):
    for script in (gmid, delay, ron):
        script.generate(out, workdir)
    print(summary.report(out))
    preamp.body(out, workdir)


if __name__ == "__main__":
    sys.exit(main_wrapper(body, "sizing tables of the sky130 devices, all corners"))
