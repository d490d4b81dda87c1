npn13G2 unit: noise parameters at 60 GHz over collector current
.lib cornerHBT.lib hbt_typ

* bias tees, ideal and noiseless
vbe bias 0 0.84
lbias bias base 1
vcc supply 0 0.6
lcol supply collector 1

* source Rs + jX, noiseless, behind a 1 pF block
vsource drive 0 dc 0 ac 1
rsource drive s1 50 noisy=0
lsource s1 s2 1e-18
csource s2 base 1p

xq collector base 0 0 npn13G2 Nx=1

* noiseless load
cout collector out 1p
rload out 0 50 noisy=0

.control
let boltzmann = 1.380649e-23
let t0 = 290
let w = 2*pi*60e9
let cblock = 1p
let r0 = 400
let x0 = 400
let lshort = 1/(w^2*cblock)
let lplus = (x0 + 1/(w*cblock))/w
let cminus = 1/(w*x0)
let sv = vector(4)

echo "vce_v ic_ma nfmin_db rsopt_ohm xsopt_ohm rn_ohm nf_at_opt_db nf_50_db" > unit_table.txt

foreach vce 0.5 0.6
  alter vcc dc = $vce
  foreach itarget 0.1e-3 0.2e-3 0.3e-3 0.4e-3 0.5e-3 0.6e-3 0.7e-3 0.8e-3 1.0e-3 1.2e-3 1.5e-3 2.0e-3

    * base voltage for the target current
    let vbase = 0.84
    let k = 0
    while k lt 12
      alter vbe dc = $&vbase
      op
      set run = $curplot
      setplot const
      let ic = -{$run}.i(vcc)
      destroy $run
      let vbase = vbase + (0.0264 + 30*ic)*ln($itarget/ic)
      let k = k + 1
    end
    alter vbe dc = $&vbase
    op
    set run = $curplot
    setplot const
    let ic = -{$run}.i(vcc)
    destroy $run

    * input noise voltage for a short, R0, +jX0 and -jX0
    let j = 0
    while j lt 4
      alter rsource 1m
      alter lsource $&lshort
      alter csource $&cblock
      if j eq 1
        alter rsource $&r0
      end
      if j eq 2
        alter lsource $&lplus
      end
      if j eq 3
        alter lsource 1e-18
        alter csource $&cminus
      end
      noise v(out) vsource lin 1 60e9 60e9
      set run = $curplot
      setplot const
      let sv[j] = {$run}.inoise_spectrum^2
      destroy $run
      let j = j + 1
    end

    * Sv(Zs) = Se + Si |Zs|^2 + 2 (Cr Rs + Ci Xs), solved for the four terms
    let se = sv[0]
    let si = ((sv[2] + sv[3])/2 - se)/x0^2
    let ci = (sv[2] - sv[3])/(4*x0)
    let cr = (sv[1] - se - si*r0^2)/(2*r0)
    let xopt = -ci/si
    let ropt = sqrt(se/si - xopt^2)
    let nfmin = 10*log10(1 + (si*ropt + cr)/(2*boltzmann*t0))
    let rn = se/(4*boltzmann*t0)
    let nf50 = 10*log10(1 + (se + si*2500 + 2*cr*50)/(4*boltzmann*t0*50))

    * direct run at the optimum source
    alter rsource $&ropt
    alter lsource 1e-18
    alter csource $&cblock
    if xopt gt 0
      let lopt = (xopt + 1/(w*cblock))/w
      alter lsource $&lopt
    else
      let copt = -1/(w*xopt)
      alter csource $&copt
    end
    noise v(out) vsource lin 1 60e9 60e9
    set run = $curplot
    setplot const
    let nfopt = 10*log10(1 + {$run}.inoise_spectrum^2/(4*boltzmann*t0*ropt))
    destroy $run

    let icma = ic*1e3
    echo "$vce $&icma $&nfmin $&ropt $&xopt $&rn $&nfopt $&nf50" >> unit_table.txt
  end
end
.endc
.end
