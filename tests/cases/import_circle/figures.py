from .inner import rules
