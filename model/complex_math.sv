// Complex arithmetic for the model

package complex_math;

  // Icarus has no unpacked structs, so each part is kept as the bits of a real
  typedef struct packed {
    logic [63:0] re;
    logic [63:0] im;
  } complex_t;

  localparam real pi = 3.14159265358979323846;

  function automatic complex_t cx(input real re, input real im);
    cx.re = $realtobits(re);
    cx.im = $realtobits(im);
  endfunction

  function automatic real re(input complex_t z);
    return $bitstoreal(z.re);
  endfunction

  function automatic real im(input complex_t z);
    return $bitstoreal(z.im);
  endfunction

  function automatic complex_t cadd(input complex_t a, input complex_t b);
    return cx(re(a) + re(b), im(a) + im(b));
  endfunction

  function automatic complex_t csub(input complex_t a, input complex_t b);
    return cx(re(a) - re(b), im(a) - im(b));
  endfunction

  function automatic complex_t cmul(input complex_t a, input complex_t b);
    return cx(re(a) * re(b) - im(a) * im(b), re(a) * im(b) + im(a) * re(b));
  endfunction

  function automatic complex_t cscale(input complex_t a, input real s);
    return cx(s * re(a), s * im(a));
  endfunction

  function automatic complex_t cdiv(input complex_t a, input complex_t b);
    real d;
    d = re(b) * re(b) + im(b) * im(b);
    return cx((re(a) * re(b) + im(a) * im(b)) / d, (im(a) * re(b) - re(a) * im(b)) / d);
  endfunction

  function automatic real cabs(input complex_t z);
    return $sqrt(re(z) * re(z) + im(z) * im(z));
  endfunction

  // e^z
  function automatic complex_t cexp(input complex_t z);
    real m;
    m = $exp(re(z));
    return cx(m * $cos(im(z)), m * $sin(im(z)));
  endfunction

  // e^(j theta)
  function automatic complex_t cis(input real theta);
    return cx($cos(theta), $sin(theta));
  endfunction

  function automatic complex_t one();
    return cx(1.0, 0.0);
  endfunction

endpackage
