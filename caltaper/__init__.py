"""Sizer, measurements and bench post-processing for caltaper."""
