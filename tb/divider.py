"""Divider edges ahead of the converter clock"""

from cocotb.triggers import RisingEdge, Timer

# The MMD's edge leads the converter's output by the converter's delay
DIV_LEAD_PS = 1_000


async def divider_edges(div, clk, period_ps, lead_ps=DIV_LEAD_PS):
    """Raise div lead_ps ahead of every rising clk edge of a clock of period_ps."""
    div.value = 0
    while True:
        await RisingEdge(clk)
        div.value = 0
        await Timer(period_ps - lead_ps, unit="ps")
        div.value = 1
