"""Technology data for the layout paths (lclayout and the fallback generator)."""
