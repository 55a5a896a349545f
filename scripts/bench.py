"""What the command benches share: their error and the variables that signoff sets for them."""

import os


class BenchError(Exception):
    pass


def environment(name):
    """Value of the environment variable name; an unset or empty one fails the bench."""
    value = os.environ.get(name)
    if not value:
        raise BenchError(f"{name} is not set")
    return value
