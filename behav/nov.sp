* nov (behavioural): p1/p1b toggle on d32 rising edges; p2a inside p1 low, p2b inside p1b low;
* stb after p2b; rel low holds p1=1; p1x and p1bx are the complements of p1 and p1b.
.subckt nov d32 rel p1 p1x p1b p1bx p2a p2b stb vdd vss
Bth th vss V = v(d32,vss) - v(vdd)/2
Brl rl vss V = v(rel,vss) > v(vdd)/2 ? -1 : 1
Aa [th rl] [dck drst] bh_adc
Aone [one_a] [one] bh_adc
Vone one_a vss 1
* q low at reset; p1 = not q, so rel low holds p1 = 1
At one dck NULL drst q nq bh_tff
* p2a = q and d32 delayed 60 ps: inside the half period after the edge that made p1 fall
Bdl dl vss V = v(d32d,vss) - v(vdd)/2
Rdl d32 d32d 1k
Cdl d32d vss 60f
Ab [dl] [dd] bh_adc
Aand1 [q dd] p2ad bh_and
Aand2 [nq dd] p2bd bh_and
Ad [nq q p2ad p2bd p2bd q nq] [p1 p1b p2a p2b stb p1x p1bx] bh_dac
.model bh_dac dac_bridge(out_low=0 out_high=1.2 out_undef=0.6 t_rise=20e-12 t_fall=20e-12)
.ends nov
