"""klayout.db generators for the flash4 cells."""
