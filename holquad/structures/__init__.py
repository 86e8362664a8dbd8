import importlib


def module(structure):
    return importlib.import_module(f"holquad.structures.{structure}")


def plan(description, where):
    """Pattern of a structure that computes its own (a pair or a mirror)."""
    module(description.structure).plan(description, where)
