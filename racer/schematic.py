"""Placeholder: being written."""
from .errors import RacerInputError


def add_arguments(p):
    pass


def run(args):
    raise RacerInputError("not implemented yet")
