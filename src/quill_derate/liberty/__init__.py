from .parser import Document, parse_file, parse_text
from .tree import Complex, Define, Group, LibertyError, Number, Simple, Word, make_table
from .writer import write_file, write_text

__all__ = [
    "Complex", "Define", "Document", "Group", "LibertyError", "Number", "Simple", "Word",
    "make_table", "parse_file", "parse_text", "write_file", "write_text",
]
