from holquad.build import build

__all__ = ["build"]
