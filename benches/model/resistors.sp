Revku model: thermal noise of the kit's poly and silicide resistors
.include header.spice

* 1 uA through each resistor gives its value; its noise voltage must be sqrt(4kTR).
ihigh 0 high dc 1u ac 1
xhigh high 0 0 rhigh w=0.5e-6 l=7.4e-6 b=0 m=1
ippd 0 ppd dc 1u ac 1
xppd ppd 0 0 rppd w=2e-6 l=20e-6 b=0 m=1
isil 0 sil dc 1u ac 1
xsil sil 0 0 rsil w=2e-6 l=20e-6 b=0 m=1

.control
set num_threads=1
foreach name high ppd sil
  op
  let resistance = v($name) / 1u
  noise v($name) i$name lin 1 1meg 1meg
  setplot noise1
  let density = onoise_spectrum
  echo "resistor_$name $&op1.resistance $&density"
  destroy all
end
.endc
.end
