# ------------------------------------------------------------------------------
# __init__.py: llascasizer, sizer and generator of the SCA channel
# ------------------------------------------------------------------------------
VARIANTS = ("cs1p0", "cs0p5")


class ToolError(Exception):
    """A failure that the command line reports in one line."""
