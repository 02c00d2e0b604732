.control
set noaskquit

* RUN
save ck vddd d5 d4 d3 d2 d1 d0 xenc.p
save dp0 dn0 dp1 dn1 dp2 dn2 dp3 dn3 dp4 dn4 dp5 dn5 dp6 dn6 dp7 dn7
tran 10p @STOP@ 0 100p
linearize
let step = time[1] - time[0]
let nper = @NPER@
compose kinds values @KINDS@
let vsup = mean(v(vddd))
let vh = vsup/2

* REFERENCE
* Decisions at 9.9 ns of each period give the code that the next rising edge of ck registers.
let s = vector(nper)
let m1 = vector(nper)
let m0 = vector(nper)
let r = vector(nper)
let f1 = vector(nper)
let f0 = vector(nper)
let n = 0
while n lt nper
  let idx = floor((n*10n + 9.9n)/step + 0.5)
  let b1 = v(dp1)[idx] gt vh
  let b2 = v(dp2)[idx] gt vh
  let b3 = v(dp3)[idx] gt vh
  let b5 = v(dp5)[idx] gt vh
  let b6 = v(dp6)[idx] gt vh
  let b7 = v(dp7)[idx] gt vh
  let s[n] = v(dp0)[idx] gt vh
  let r[n] = v(dp4)[idx] gt vh
  let m1[n] = b2
  let m0[n] = max(b1*(1 - b2), b3)
  let f1[n] = b6
  let f0[n] = max(b5*(1 - b6), b7)
  let n = n + 1
end
let x = abs(s - r)
let e5 = s
let e4 = s*m1 + (1 - s)*(1 - m1)
let e3 = s*m0 + (1 - s)*(1 - m0)
let e2 = s*r + (1 - s)*(1 - r)
let e1 = f1 + x - 2*x*f1
let e0 = f0 + x - 2*x*f0
let expect = 32*e5 + 16*e4 + 8*e3 + 4*e2 + 2*e1 + e0

* CODE CHECK
* A period whose ck rises registers the conversion before it; power-down periods must hold it.
let wrong = 0
let checked = 0
let held = -1
let cko = 0
let n = 1
while n le nper
  let kind = 1
  if n lt nper
    let kind = kinds[n]
  end
  if kind ne 2
    let newheld = -1
    if kinds[n - 1] eq 1
      let newheld = expect[n - 1]
    end
    if newheld ge 0
      let idx = floor((n*10n + 2n)/step + 0.5)
      let got = 0
      let wt = 1
      foreach b 0 1 2 3 4 5
        let got = got + wt*(v(d$b)[idx] gt vh)
        let wt = 2*wt
      end
      let checked = checked + 1
      if got ne newheld
        let wrong = wrong + 1
        echo "wrong code at period $&n: $&got, expected $&newheld"
      end
      if (held ge 0) & (got eq newheld)
        let tlo = n*10n
        let thi = tlo + 1.5n
        meas tran tck when v(ck)=vh rise=1 from=$&tlo to=$&thi > /dev/null
        let wt = 1
        foreach b 0 1 2 3 4 5
          let ob = floor(held/wt) - 2*floor(held/(2*wt))
          let nb = floor(newheld/wt) - 2*floor(newheld/(2*wt))
          if ob ne nb
            meas tran td when v(d$b)=vh cross=1 from=$&tck to=$&thi > /dev/null
            let cko = max(cko, td - tck)
          end
          let wt = 2*wt
        end
      end
    end
    let held = newheld
  else
    if held ge 0
      foreach toff 2n 7n
        let idx = floor((n*10n + $toff)/step + 0.5)
        let got = 0
        let wt = 1
        foreach b 0 1 2 3 4 5
          let got = got + wt*(v(d$b)[idx] gt vh)
          let wt = 2*wt
        end
        let checked = checked + 1
        if got ne held
          let wrong = wrong + 1
          echo "code lost in power-down, period $&n: $&got, expected $&held"
        end
      end
    end
  end
  let n = n + 1
end
let cko = cko*1e12
echo "codes_checked = $&checked"
echo "wrong_codes = $&wrong"
echo "clock_to_output_ps = $&cko"

* WRITE PULSE
* The latches close before the decisions start to reset.
let pw = 1
let hm = 1
let rails = v(dp0) + v(dn0) + v(dp4) + v(dn4)
let n = 1
while n lt 60
  let tlo = n*10n
  let thi = tlo + 1.5n
  meas tran pr when v(xenc.p)=vh rise=1 from=$&tlo to=$&thi > /dev/null
  meas tran pf when v(xenc.p)=vh fall=1 from=$&tlo to=$&thi > /dev/null
  meas tran rf when rails=1.5*vsup fall=1 from=$&tlo to=$&thi > /dev/null
  let pw = min(pw, pf - pr)
  let hm = min(hm, rf - pf)
  let n = n + 1
end
let pw = pw*1e12
let hm = hm*1e12
echo "pulse_width_ps = $&pw"
echo "hold_margin_ps = $&hm"
.endc
