import pytest

from benches.logic import synthesise

CLEAN = """
module clean (input logic clk, input logic rst_n, input logic d, output logic q);
    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n) q <= 1'b0;
        else q <= d;
endmodule
"""

LATCH = """
module clean (input logic clk, input logic rst_n, input logic d, output logic q);
    always_latch if (clk) q = d;
endmodule
"""

# An address left out of a combinational case, as a read decoder might
INCOMPLETE = """
module clean (input logic clk, input logic rst_n, input logic [1:0] addr, input logic d,
              output logic q);
    always_comb
        case (addr)
            2'd0: q = d;
            2'd1: q = !d;
            2'd2: q = 1'b0;
        endcase
endmodule
"""


@pytest.mark.parametrize("source, passes", [(CLEAN, True), (LATCH, False), (INCOMPLETE, False)])
def test_synthesis_refuses_latches_and_loops(tmp_path, source, passes):
    design = tmp_path / "clean.sv"
    design.write_text(source)
    assert synthesise("clean", [design], tmp_path / "synth.log", tmp_path) is passes
