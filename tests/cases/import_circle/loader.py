# Stand-in package for the import test: loader imports figures inside a function, and figures
# imports loader through inner.rules, so the three close a circle.


def load():
    from . import figures

    return figures
