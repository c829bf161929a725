// Testbench of the behavioural trit_cell (cells/trit_cell.v), run by tests/test_verilog.py.
// It writes every state over every state, reads each state, and tries every select pair that is not a
// legal level, then prints one line for each write and read, a line for each error and the count of errors.

`timescale 1ns / 1ps

module trit_cell_tb;
  localparam signed [1:0] NEG = 2'b11;
  localparam signed [1:0] ZERO = 2'b00;
  localparam signed [1:0] POS = 2'b01;

  reg signed [1:0] sel;
  reg signed [1:0] selb;
  reg signed [1:0] vdd;
  reg signed [1:0] mid;
  reg signed [1:0] vss;
  reg signed [1:0] data;
  reg driving;
  reg precharging;
  reg signed [1:0] precharge_level;
  reg holding;
  reg signed [1:0] held;
  wire signed [1:0] bl;

  integer errors;
  integer source;
  integer target;
  integer select;
  integer complement;
  integer tried;
  reg signed [1:0] prior;
  reg signed [1:0] outcome;
  reg signed [1:0] select_code;
  reg signed [1:0] complement_code;

  trit_cell xcell (.BL(bl), .SEL(sel), .SELB(selb), .VDD(vdd), .MID(mid), .VSS(vss));

  // write driver and precharge
  assign bl = driving ? data : 2'bzz;
  assign bl = precharging ? precharge_level : 2'bzz;

  // The bitline's capacitance keeps its last level when nothing drives it. Icarus has no trireg, so a weak
  // keeper that follows the bitline stands in for it.
  assign (weak0, weak1) bl = holding ? held : 2'bzz;
  always @(bl) held = bl;

  function signed [1:0] trit;
    input integer value;
    trit = value < 0 ? NEG : value > 0 ? POS : ZERO;
  endfunction

  function [8:1] bit_name;
    input value;
    bit_name = value === 1'b0 ? "0" : value === 1'b1 ? "1" : value === 1'bx ? "x" : "z";
  endfunction

  // a trit by its value, x for 2'bxx, and any other code by its bits
  function [8 * 2:1] name;
    input signed [1:0] value;
    name = value === NEG ? "-1" : value === ZERO ? "0" : value === POS ? "+1" : value === 2'bxx ? "x"
           : {bit_name(value[1]), bit_name(value[0])};
  endfunction

  // the bitline after a read against its precharged mid level
  function [8 * 9:1] direction;
    input signed [1:0] value;
    direction = value === NEG ? "down" : value === ZERO ? "unchanged" : value === POS ? "up" : "x";
  endfunction

  // one of the four values of a bit: 0, 1, x, z
  function [1:0] code;
    input integer index;
    reg [1:0] bits;
    begin
      bits[1] = index / 4 == 0 ? 1'b0 : index / 4 == 1 ? 1'b1 : index / 4 == 2 ? 1'bx : 1'bz;
      bits[0] = index % 4 == 0 ? 1'b0 : index % 4 == 1 ? 1'b1 : index % 4 == 2 ? 1'bx : 1'bz;
      code = bits;
    end
  endfunction

  task expect_stored;
    input signed [1:0] wanted;
    input [8 * 40:1] what;
    begin
      if (xcell.X !== wanted) begin
        $display("error: %0s: stored %0s, not %0s", what, name(xcell.X), name(wanted));
        errors = errors + 1;
      end
    end
  endtask

  task expect_bitline;
    input signed [1:0] level;
    input signed [1:0] wanted;
    input [8 * 40:1] what;
    begin
      if (level !== wanted) begin
        $display("error: %0s: bitline %b, not %b", what, level, wanted);
        errors = errors + 1;
      end
    end
  endtask

  // The bitline is held until both selects are idle, as the silicon needs.
  task write;
    input signed [1:0] value;
    begin
      precharging = 0;
      data = value;
      driving = 1;
      #1 {sel, selb} = {POS, NEG};
      #10 {sel, selb} = {NEG, POS};
      #1 driving = 0;
      precharging = 1;
      #1;
    end
  endtask

  // A read samples the bitline at the end of the select pulse.
  task read;
    output signed [1:0] level;
    begin
      precharging = 1;
      #1 precharging = 0;
      #1 {sel, selb} = {ZERO, ZERO};
      #10 level = bl;
      {sel, selb} = {NEG, POS};
      #1 precharging = 1;
      #1;
    end
  endtask

  initial begin
    errors = 0;
    tried = 0;
    {vdd, mid, vss} = {POS, ZERO, NEG};
    {sel, selb} = {NEG, POS};
    data = ZERO;
    driving = 0;
    precharge_level = ZERO;
    precharging = 1;
    holding = 1;
    #1 expect_stored(2'bxx, "before any write");

    // every write from each state to each state, the same value included
    for (source = -1; source <= 1; source = source + 1)
      for (target = -1; target <= 1; target = target + 1) begin
        write(trit(source));
        expect_stored(trit(source), "source of a write");
        prior = xcell.X;
        write(trit(target));
        $display("write %0s to %0s: before %0s after %0s", name(trit(source)), name(trit(target)),
                 name(prior), name(xcell.X));
        expect_stored(trit(target), "write");
      end

    // a read of each state, which leaves the state as it was
    for (source = -1; source <= 1; source = source + 1) begin
      write(trit(source));
      read(outcome);
      $display("read %0s: outcome %0s after %0s", name(trit(source)), direction(outcome), name(xcell.X));
      expect_bitline(outcome, trit(source), "read");
      expect_stored(trit(source), "after a read");
    end

    // a stored 0 leaves the bitline wherever it was precharged
    write(ZERO);
    precharge_level = POS;
    read(outcome);
    expect_bitline(outcome, POS, "read of 0 precharged to +1");
    precharge_level = NEG;
    read(outcome);
    expect_bitline(outcome, NEG, "read of 0 precharged to -1");
    precharge_level = ZERO;
    expect_stored(ZERO, "after reads from other levels");

    // Every pair of four-valued 2-bit codes that is not idle, read or write drives the bitline and the
    // trit to x, which stays after the selects return to idle, until a legal write.
    for (select = 0; select < 16; select = select + 1)
      for (complement = 0; complement < 16; complement = complement + 1) begin
        select_code = code(select);
        complement_code = code(complement);
        if (!({select_code, complement_code} === {NEG, POS} || {select_code, complement_code} === {ZERO, ZERO}
              || {select_code, complement_code} === {POS, NEG})) begin
          tried = tried + 1;
          write(trit(select % 3 - 1));
          precharging = 0;
          #1 {sel, selb} = {select_code, complement_code};
          #1;
          if (bl !== 2'bxx || xcell.X !== 2'bxx) begin
            $display("error: select pair %b %b: stored %0s, bitline %b", select_code, complement_code,
                     name(xcell.X), bl);
            errors = errors + 1;
          end
          {sel, selb} = {NEG, POS};
          precharging = 1;
          #1 expect_stored(2'bxx, "idle after an illegal select pair");
          write(trit(complement % 3 - 1));
          expect_stored(trit(complement % 3 - 1), "write after an illegal select pair");
        end
      end
    $display("illegal select pairs tried: %0d", tried);

    // a bitline with an illegal code, x or nothing on it writes x
    write(POS);
    write(2'b10);
    expect_stored(2'bxx, "write of the illegal code");
    write(POS);
    write(2'bxx);
    expect_stored(2'bxx, "write of x");
    write(POS);
    holding = 0;
    precharging = 0;
    #1 {sel, selb} = {POS, NEG};
    #10 {sel, selb} = {NEG, POS};
    expect_stored(2'bxx, "write of a floating bitline");
    holding = 1;
    precharging = 1;
    #1;

    // a supply off its level loses the trit, and a read then drives x
    write(POS);
    vdd = ZERO;
    #1 expect_stored(2'bxx, "VDD at the mid level");
    vdd = POS;
    read(outcome);
    expect_bitline(outcome, 2'bxx, "read after VDD was lost");
    write(NEG);
    mid = 2'bzz;
    #1 expect_stored(2'bxx, "MID undriven");
    mid = ZERO;
    write(ZERO);
    vss = POS;
    #1 expect_stored(2'bxx, "VSS at +1");
    vss = NEG;
    write(ZERO);
    expect_stored(ZERO, "write after the supplies return");

    $display("errors = %0d", errors);
    $finish;
  end
endmodule
