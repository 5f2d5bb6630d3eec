# ------------------------------------------------------------------------------
# __init__.py: llascasizer, sizer and generator of the SCA channel
# ------------------------------------------------------------------------------
class ToolError(Exception):
    """A failure that the command line reports in one line."""
