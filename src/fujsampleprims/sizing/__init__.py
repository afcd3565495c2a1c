"""Sizing studies of the sample-and-hold variants, one module each, on the machinery in study."""
