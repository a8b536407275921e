* Fig. 1(e) of "Ultra wideband CMOS digital T-type attenuator with low phase errors", ideal elements
vin src 0 dc 0 ac 1
rsource src in {{ z0 }}
rs1 in a {{ rs }}
ls1 a mid {{ ls }}
ron2 mid shunt {{ ron2 }}
rp shunt 0 {{ rp }}
ls2 mid b {{ ls }}
rs2 b out {{ rs }}
rload out 0 {{ z0 }}
.control
set num_threads=1
* print gives six digits unless told more
set numdgt=10
{% for freq in freqs %}
ac lin 1 {{ freq }} {{ freq }}
let deg_{{ loop.index }} = 180 / pi * cph(v(out))
print deg_{{ loop.index }}
{% endfor %}
.endc
.end
