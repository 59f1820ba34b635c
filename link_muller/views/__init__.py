"""One writer per view."""
