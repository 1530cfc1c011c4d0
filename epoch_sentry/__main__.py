# Module entry point
import sys

from . import stops


def run():
    # the stop handlers come before the heavy imports, so a signal at any moment gets its one line
    stops.install()
    try:
        from .cli import main
    except stops.Stopped as error:
        return stops.report(error)
    return main()


if __name__ == "__main__":
    sys.exit(run())
