"""word_fifo's inputs for its cocotb benches (tb_fifo, tb_xfifo)."""


def hold_in_reset(dut):
    """Both sides of the FIFO in reset, nothing written or read."""
    dut.we.value = 0
    dut.re.value = 0
    dut.wdata.value = 0
    dut.wrst.value = 1
    dut.rrst.value = 1
