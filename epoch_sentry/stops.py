# Stop signals
import signal
import sys

# a closed terminal stops a run as SIGTERM does
SIGNALS = (signal.SIGINT, signal.SIGTERM, signal.SIGHUP)


class Stopped(BaseException):
    """A stop signal that arrived while no job was running."""

    def __init__(self, message, signum):
        super().__init__(message)
        self.signum = signum


def _stop(number, frame):
    raise Stopped(f"stopped by {signal.Signals(number).name} while no job was running", number)


def install():
    for number in SIGNALS:
        signal.signal(number, _stop)


def report(error):
    print(f"epoch-sentry: {error}", file=sys.stderr)
    return 128 + error.signum
