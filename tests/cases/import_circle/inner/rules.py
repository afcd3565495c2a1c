from ..loader import load
