"""Layout paths: lclayout (lclayout_run), the fallback generator, and the row template."""
