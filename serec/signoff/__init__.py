"""Sign-off wrappers around the kit's tools."""
import re

# names the tools take unquoted on their command lines and in Tcl
CELL_NAME = re.compile(r"[A-Za-z0-9_$.\-]+")
