"""Two marked cases and two that are not"""

import cocotb


@cocotb.test()
async def first_case(dut):
    pass


async def settle(dut):
    pass


@cocotb.test
async def second_case(dut):
    pass


def plain():
    pass
