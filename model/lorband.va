`include "disciplines.vams"

module lorband_model(vtune, vref, fh, fl, fif, ke, amp);
  input vtune, vref;
  output fh, fl, fif, ke, amp;
  electrical vtune, vref, fh, fl, fif, ke, amp;

  // tuning points
  parameter real vstart = 0.30;
  parameter real vstep = 0.15 from (0:inf);

  // vref at the table runs, which tuned VCO_L to 2 vref_table - vtune
  parameter real vref_table = 0.90;

  // f_H and swing tables at vstart + k * vstep, f_L's at 2 vref_table - vstart - (8 - k) * vstep
  // a default of 0 inside the range lets a missing entry reach the $fatal below, which names
  // its table, rather than the simulator's bounds message.
  parameter real fh0 = 0 from [0:inf);
  parameter real fh1 = 0 from [0:inf);
  parameter real fh2 = 0 from [0:inf);
  parameter real fh3 = 0 from [0:inf);
  parameter real fh4 = 0 from [0:inf);
  parameter real fh5 = 0 from [0:inf);
  parameter real fh6 = 0 from [0:inf);
  parameter real fh7 = 0 from [0:inf);
  parameter real fh8 = 0 from [0:inf);

  parameter real fl0 = 0 from [0:inf);
  parameter real fl1 = 0 from [0:inf);
  parameter real fl2 = 0 from [0:inf);
  parameter real fl3 = 0 from [0:inf);
  parameter real fl4 = 0 from [0:inf);
  parameter real fl5 = 0 from [0:inf);
  parameter real fl6 = 0 from [0:inf);
  parameter real fl7 = 0 from [0:inf);
  parameter real fl8 = 0 from [0:inf);

  parameter real amp0 = 0 from [0:inf);
  parameter real amp1 = 0 from [0:inf);
  parameter real amp2 = 0 from [0:inf);
  parameter real amp3 = 0 from [0:inf);
  parameter real amp4 = 0 from [0:inf);
  parameter real amp5 = 0 from [0:inf);
  parameter real amp6 = 0 from [0:inf);
  parameter real amp7 = 0 from [0:inf);
  parameter real amp8 = 0 from [0:inf);

  analog function real pick;
    input index, y0, y1, y2, y3, y4, y5, y6, y7, y8;
    integer index;
    real y0, y1, y2, y3, y4, y5, y6, y7, y8;
    case (index)
      0: pick = y0;
      1: pick = y1;
      2: pick = y2;
      3: pick = y3;
      4: pick = y4;
      5: pick = y5;
      6: pick = y6;
      7: pick = y7;
      default: pick = y8;
    endcase
  endfunction

  // inner node: zero at a local extremum, else the harmonic mean of the secants
  analog function real inner_slope;
    input left, right;
    real left, right;
    if (left * right <= 0)
      inner_slope = 0;
    else
      inner_slope = 2 * left * right / (left + right);
  endfunction

  // end node: three-point estimate, kept to the end secant's sign and within three times it
  analog function real end_slope;
    input near, far;
    real near, far, slope;
    begin
      slope = (3 * near - far) / 2;
      if (slope * near <= 0)
        slope = 0;
      else if (near * far < 0 && abs(slope) > 3 * abs(near))
        slope = 3 * near;
      end_slope = slope;
    end
  endfunction

  // monotone cubic through nine equally spaced points, linear beyond them
  analog function real pchip;
    input x, start, step, y0, y1, y2, y3, y4, y5, y6, y7, y8;
    output slope;
    real x, start, step, y0, y1, y2, y3, y4, y5, y6, y7, y8, slope;
    real s, t, lower, left, right, upper, secant_lower, secant, secant_upper, slope_left, slope_right;
    integer k;
    begin
      s = (x - start) / step;
      if (s <= 0) begin
        slope = end_slope((y1 - y0) / step, (y2 - y1) / step);
        pchip = y0 + slope * (x - start);
      end else if (s >= 8) begin
        slope = end_slope((y8 - y7) / step, (y7 - y6) / step);
        pchip = y8 + slope * (x - start - 8 * step);
      end else begin
        k = floor(s);
        t = s - k;

        // at k = 0 and k = 7 the neighbour beyond the table reads y8 and is not used
        lower = pick(k - 1, y0, y1, y2, y3, y4, y5, y6, y7, y8);
        left = pick(k, y0, y1, y2, y3, y4, y5, y6, y7, y8);
        right = pick(k + 1, y0, y1, y2, y3, y4, y5, y6, y7, y8);
        upper = pick(k + 2, y0, y1, y2, y3, y4, y5, y6, y7, y8);
        secant_lower = (left - lower) / step;
        secant = (right - left) / step;
        secant_upper = (upper - right) / step;

        if (k == 0)
          slope_left = end_slope(secant, secant_upper);
        else
          slope_left = inner_slope(secant_lower, secant);
        if (k == 7)
          slope_right = end_slope(secant, secant_lower);
        else
          slope_right = inner_slope(secant, secant_upper);

        // cubic Hermite segment and its derivative in x
        pchip = (2 * t * t * t - 3 * t * t + 1) * left + (-2 * t * t * t + 3 * t * t) * right
          + step * ((t * t * t - 2 * t * t + t) * slope_left + (t * t * t - t * t) * slope_right);
        slope = (6 * t * t - 6 * t) * (left - right) / step
          + (3 * t * t - 4 * t + 1) * slope_left + (3 * t * t - 2 * t) * slope_right;
      end
    end
  endfunction

  real vtune_l, f_h, f_l, k_h, k_l, swing, unused;

  analog begin
    // missing table entries
    if (!($param_given(fh0) && $param_given(fh1) && $param_given(fh2) && $param_given(fh3)
        && $param_given(fh4) && $param_given(fh5) && $param_given(fh6) && $param_given(fh7)
        && $param_given(fh8)))
      $fatal(0, "lorband_model: the f_H table needs every entry fh0 to fh8");
    if (!($param_given(fl0) && $param_given(fl1) && $param_given(fl2) && $param_given(fl3)
        && $param_given(fl4) && $param_given(fl5) && $param_given(fl6) && $param_given(fl7)
        && $param_given(fl8)))
      $fatal(0, "lorband_model: the f_L table needs every entry fl0 to fl8");
    if (!($param_given(amp0) && $param_given(amp1) && $param_given(amp2) && $param_given(amp3)
        && $param_given(amp4) && $param_given(amp5) && $param_given(amp6) && $param_given(amp7)
        && $param_given(amp8)))
      $fatal(0, "lorband_model: the IF swing table needs every entry amp0 to amp8");

    // splitter
    vtune_l = 2 * V(vref) - V(vtune);

    f_h = pchip(V(vtune), vstart, vstep, fh0, fh1, fh2, fh3, fh4, fh5, fh6, fh7, fh8, k_h);
    f_l = pchip(vtune_l, 2 * vref_table - vstart - 8 * vstep, vstep, fl0, fl1, fl2, fl3, fl4, fl5, fl6, fl7, fl8, k_l);
    swing = pchip(V(vtune), vstart, vstep, amp0, amp1, amp2, amp3, amp4, amp5, amp6, amp7, amp8, unused);

    // vtune_l falls as vtune rises, so VCO_L's gain adds to K_E
    V(fh) <+ f_h;
    V(fl) <+ f_l;
    V(fif) <+ f_h - f_l;
    V(ke) <+ k_h + k_l;
    V(amp) <+ swing;
  end
endmodule
