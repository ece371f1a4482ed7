import argparse
import math


class UsageError(ValueError):
    pass


class Parser(argparse.ArgumentParser):
    # argparse prints the whole usage on a bad option, and the sign-off log
    # wants a single line
    def error(self, message):
        raise UsageError(message)


def figure_lines(figures, style=".4f"):
    """'name = value' lines for the sign-off log, refusing a figure that is not finite."""
    for name, value in figures:
        if not math.isfinite(value):
            raise ValueError(f"{name} is not finite ({value})")
    return [f"{name} = {value:{style}}" for name, value in figures]
