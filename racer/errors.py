"""Exit codes shared by every racer command: 0 pass, 1 a check failed, 2 bad input."""

EXIT_PASS = 0
EXIT_FAIL = 1
EXIT_BAD_INPUT = 2


class RacerInputError(Exception):
    """Bad input: the command prints one line and exits 2."""
