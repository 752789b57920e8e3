"""gm/ID tables of the SKY130 MOS devices and a netlist sizer built on them."""


class GmidError(Exception):
    """A failure the user must act on; the message is printed without a trace."""
