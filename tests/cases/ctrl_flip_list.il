# Yosys RTLIL after proc and flatten of a small module with a counter, a latch and part of a byte registered
autoidx 7
module \cam_ctrl
  wire input 1 \clk
  wire input 2 \rst_n
  wire width 8 input 3 \d
  wire width 8 output 4 \q
  wire width 4 \count
  wire \flag
  wire width 8 offset 8 \high_byte
  wire $1y
  wire $2y
  wire width 32 $3y
  wire $flag$5
  wire $6
  wire $7
  wire $procmux$2_CMP
  wire $procmux$1_Y
  wire $procmux$4_CMP
  wire $procmux$3_Y
  wire $procmux$6_CMP
  wire $procmux$5_Y
  cell $logic_not $1
    parameter \A_WIDTH 1
    parameter \A_SIGNED 0
    parameter \Y_WIDTH 1
    connect \A \rst_n
    connect \Y $1y
  end
  cell $mux $procmux$5
    parameter \WIDTH 1
    connect \A 1'0
    connect \B 1'1
    connect \S $procmux$6_CMP
    connect \Y $procmux$5_Y
  end
  cell $add $3
    parameter \A_WIDTH 32
    parameter \B_WIDTH 32
    parameter \A_SIGNED 0
    parameter \B_SIGNED 0
    parameter \Y_WIDTH 32
    connect \A { 28'0000000000000000000000000000 \count }
    connect \B 1
    connect \Y $3y
  end
  cell $aldff $driver$count
    parameter \CLK_POLARITY 1
    parameter \ALOAD_POLARITY 0
    parameter \WIDTH 4
    connect \CLK \clk
    connect \ALOAD \rst_n
    connect \D $3y [3:0]
    connect \AD 4'0000
    connect \Q \count
  end
  cell $dlatch $8
    parameter \EN_POLARITY 1
    parameter \WIDTH 1
    connect \EN $6
    connect \D $7
    connect \Q \flag
  end
  cell $dff $driver$high_byte[1:1]
    parameter \CLK_POLARITY 1
    parameter \WIDTH 1
    connect \CLK \clk
    connect \D \d [4]
    connect \Q \high_byte [1]
  end
  cell $dff $driver$high_byte[7:4]
    parameter \CLK_POLARITY 1
    parameter \WIDTH 4
    connect \CLK \clk
    connect \D \d [3:0]
    connect \Q \high_byte [7:4]
  end
  cell $buf $10
    parameter \WIDTH 8
    connect \A { \count \flag \high_byte [1] \high_byte [5:4] }
    connect \Y \q
  end
  cell $buf $11
    parameter \WIDTH 3
    connect \A 3'x
    connect \Y { \high_byte [3:2] \high_byte [0] }
  end
  cell $mux $procmux$1
    parameter \WIDTH 1
    connect \A \flag
    connect \B \d [0]
    connect \S $procmux$2_CMP
    connect \Y $procmux$1_Y
  end
  cell $mux $procmux$3
    parameter \WIDTH 1
    connect \A 1'x
    connect \B \d [0]
    connect \S $procmux$4_CMP
    connect \Y $procmux$3_Y
  end
  connect $procmux$2_CMP \clk
  connect $flag$5 $procmux$1_Y
  connect $procmux$4_CMP \clk
  connect $7 $procmux$3_Y
  connect $procmux$6_CMP \clk
  connect $6 $procmux$5_Y
  connect $2y \rst_n
end
