"""Liberty: written per cell and corner (writer), merged, read back as a
timing tool reads it (reader), and summed up per cell (datasheet)."""
from .reader import (TABLES, ArcTables, CellView, LibertyError, Pin, lookup, read_arc,
                     read_cell, read_drive)
from .writer import (cell_text, drive_text, header_text, library_name, merge, template_name,
                     text, waveform_template, write)

__all__ = ["TABLES", "ArcTables", "CellView", "LibertyError", "Pin", "lookup", "read_arc",
           "read_cell", "read_drive", "cell_text", "drive_text", "header_text", "library_name",
           "merge", "template_name", "text", "waveform_template", "write"]
