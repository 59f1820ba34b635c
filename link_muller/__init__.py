"""link-muller: asynchronous standard cells (Muller C-elements) for IHP SG13G2."""

# The library's version: the one place it is set (Liberty and LEF headers,
# release names read it from here).
__version__ = "0.4.0"
