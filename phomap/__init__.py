"""phomap gain-cell eDRAM macro: tables, stimulus and measurement code."""
