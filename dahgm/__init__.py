"""dahgm: gm/ID sizing and the analog front-end blocks it sizes."""

__version__ = "0.1.0"
