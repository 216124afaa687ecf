// rank_cell: behavioural rank cell of darmedianvoter, x' = SR tanh((t - x) / (SR tau))
`include "disciplines.vams"

module rank_cell(y1, y2, x);
    inout y1, y2, x;
    electrical y1, y2, x;
    electrical state;

    // 1 selects the maximum (rank_wta), 0 the minimum (rank_lta)
    parameter integer maximum = 1 from [0:1];

    // input-referred offset and DC gain of each input, about the center
    parameter real offset1 = 0;
    parameter real offset2 = 0;
    parameter real gain1 = 1 from (0:inf);
    parameter real gain2 = 1 from (0:inf);
    parameter real center = 0.6;

    // width of the smooth maximum or minimum
    parameter real width = 1m from (0:inf);

    // closed-loop pole and slew rate
    parameter real tau = 100n from (0:inf);
    parameter real slew_rate = 1e6 from (0:inf);

    real input1, input2, winner, target;

    analog begin
        input1 = center + gain1 * (V(y1) - center) + offset1;
        input2 = center + gain2 * (V(y2) - center) + offset2;

        // Log-sum-exp taken about the winner, so that exp never overflows at a narrow width.
        if (maximum)
            winner = max(input1, input2);
        else
            winner = min(input1, input2);
        target = winner + (2 * maximum - 1) * width * ln(1 + exp(-abs(input1 - input2) / width));

        // slope equation as a current balance, 1 S at DC
        I(state) <+ tau * ddt(V(state)) - slew_rate * tau * tanh((target - V(state)) / (slew_rate * tau));
        V(x) <+ V(state);
    end
endmodule
