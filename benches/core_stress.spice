* made by benches/core_stress.py from cells/satlo.spice and cells/satlo_core.spice, 47 MOS devices

* keep every core device node
.save v(b0) v(b1) v(b2) v(vddm) v(vtune) v(xdut.settle)
.save v(xdut.tankn) v(xdut.tankp) v(xdut.vbank) v(xdut.vbank_lo) v(xdut.vtail) v(xdut.xcore.bias0)
.save v(xdut.xcore.bias1) v(xdut.xcore.bias2) v(xdut.xcore.gate0) v(xdut.xcore.gate1) v(xdut.xcore.gate2) v(xdut.xcore.gaten1)
.save v(xdut.xcore.gaten2) v(xdut.xcore.tail) v(xdut.xcore.varn) v(xdut.xcore.varp) v(xdut.xcore.xbit0.bn) v(xdut.xcore.xbit0.gateb)
.save v(xdut.xcore.xbit0.gp) v(xdut.xcore.xbit1.bn) v(xdut.xcore.xbit1.gateb) v(xdut.xcore.xbit1.gp) v(xdut.xcore.xbit2.bn) v(xdut.xcore.xbit2.gateb)
.save v(xdut.xcore.xbit2.gp) v(xdut.xcore.xu0.left) v(xdut.xcore.xu0.right) v(xdut.xcore.xu1a.left) v(xdut.xcore.xu1a.right) v(xdut.xcore.xu1b.left)
.save v(xdut.xcore.xu1b.right) v(xdut.xcore.xu2a.left) v(xdut.xcore.xu2a.right) v(xdut.xcore.xu2b.left) v(xdut.xcore.xu2b.right) v(xdut.xcore.xu2c.left)
.save v(xdut.xcore.xu2c.right) v(xdut.xcore.xu2d.left) v(xdut.xcore.xu2d.right)

.control
* find each device's worst terminal pair over the run
let vdev_worst = 0
set vdev_where = none

let vdev_device = 0
let vdev_now = vecmax(abs(v(xdut.tankn) - v(vddm)))
let vdev_device = max(vdev_device, vdev_now)
if vdev_now > vdev_worst
  let vdev_worst = vdev_now
  set vdev_where = xdut.xcore.xmp1:gate-source
end
let vdev_now = vecmax(abs(v(xdut.tankn) - v(xdut.tankp)))
let vdev_device = max(vdev_device, vdev_now)
if vdev_now > vdev_worst
  let vdev_worst = vdev_now
  set vdev_where = xdut.xcore.xmp1:gate-drain
end
let vdev_now = vecmax(abs(v(xdut.tankp) - v(vddm)))
let vdev_device = max(vdev_device, vdev_now)
if vdev_now > vdev_worst
  let vdev_worst = vdev_now
  set vdev_where = xdut.xcore.xmp1:drain-source
end
echo "vdev xdut.xcore.xmp1 $&vdev_device V"

let vdev_device = 0
let vdev_now = vecmax(abs(v(xdut.tankp) - v(vddm)))
let vdev_device = max(vdev_device, vdev_now)
if vdev_now > vdev_worst
  let vdev_worst = vdev_now
  set vdev_where = xdut.xcore.xmp2:gate-source
end
let vdev_now = vecmax(abs(v(xdut.tankp) - v(xdut.tankn)))
let vdev_device = max(vdev_device, vdev_now)
if vdev_now > vdev_worst
  let vdev_worst = vdev_now
  set vdev_where = xdut.xcore.xmp2:gate-drain
end
let vdev_now = vecmax(abs(v(xdut.tankn) - v(vddm)))
let vdev_device = max(vdev_device, vdev_now)
if vdev_now > vdev_worst
  let vdev_worst = vdev_now
  set vdev_where = xdut.xcore.xmp2:drain-source
end
echo "vdev xdut.xcore.xmp2 $&vdev_device V"

let vdev_device = 0
let vdev_now = vecmax(abs(v(xdut.xcore.gaten1) - v(xdut.xcore.tail)))
let vdev_device = max(vdev_device, vdev_now)
if vdev_now > vdev_worst
  let vdev_worst = vdev_now
  set vdev_where = xdut.xcore.xmn1:gate-source
end
let vdev_now = vecmax(abs(v(xdut.xcore.gaten1) - v(xdut.tankp)))
let vdev_device = max(vdev_device, vdev_now)
if vdev_now > vdev_worst
  let vdev_worst = vdev_now
  set vdev_where = xdut.xcore.xmn1:gate-drain
end
let vdev_now = vecmax(abs(v(xdut.tankp) - v(xdut.xcore.tail)))
let vdev_device = max(vdev_device, vdev_now)
if vdev_now > vdev_worst
  let vdev_worst = vdev_now
  set vdev_where = xdut.xcore.xmn1:drain-source
end
echo "vdev xdut.xcore.xmn1 $&vdev_device V"

let vdev_device = 0
let vdev_now = vecmax(abs(v(xdut.xcore.gaten2) - v(xdut.xcore.tail)))
let vdev_device = max(vdev_device, vdev_now)
if vdev_now > vdev_worst
  let vdev_worst = vdev_now
  set vdev_where = xdut.xcore.xmn2:gate-source
end
let vdev_now = vecmax(abs(v(xdut.xcore.gaten2) - v(xdut.tankn)))
let vdev_device = max(vdev_device, vdev_now)
if vdev_now > vdev_worst
  let vdev_worst = vdev_now
  set vdev_where = xdut.xcore.xmn2:gate-drain
end
let vdev_now = vecmax(abs(v(xdut.tankn) - v(xdut.xcore.tail)))
let vdev_device = max(vdev_device, vdev_now)
if vdev_now > vdev_worst
  let vdev_worst = vdev_now
  set vdev_where = xdut.xcore.xmn2:drain-source
end
echo "vdev xdut.xcore.xmn2 $&vdev_device V"

let vdev_device = 0
let vdev_now = vecmax(abs(v(xdut.vtail)))
let vdev_device = max(vdev_device, vdev_now)
if vdev_now > vdev_worst
  let vdev_worst = vdev_now
  set vdev_where = xdut.xcore.xmt:gate-source
end
let vdev_now = vecmax(abs(v(xdut.vtail) - v(xdut.xcore.tail)))
let vdev_device = max(vdev_device, vdev_now)
if vdev_now > vdev_worst
  let vdev_worst = vdev_now
  set vdev_where = xdut.xcore.xmt:gate-drain
end
let vdev_now = vecmax(abs(v(xdut.xcore.tail)))
let vdev_device = max(vdev_device, vdev_now)
if vdev_now > vdev_worst
  let vdev_worst = vdev_now
  set vdev_where = xdut.xcore.xmt:drain-source
end
echo "vdev xdut.xcore.xmt $&vdev_device V"

let vdev_device = 0
let vdev_now = vecmax(abs(v(xdut.xcore.varp) - v(vtune)))
let vdev_device = max(vdev_device, vdev_now)
if vdev_now > vdev_worst
  let vdev_worst = vdev_now
  set vdev_where = xdut.xcore.xmv1:gate-source
end
let vdev_now = vecmax(abs(v(xdut.xcore.varp) - v(vtune)))
let vdev_device = max(vdev_device, vdev_now)
if vdev_now > vdev_worst
  let vdev_worst = vdev_now
  set vdev_where = xdut.xcore.xmv1:gate-drain
end
echo "vdev xdut.xcore.xmv1 $&vdev_device V"

let vdev_device = 0
let vdev_now = vecmax(abs(v(xdut.xcore.varn) - v(vtune)))
let vdev_device = max(vdev_device, vdev_now)
if vdev_now > vdev_worst
  let vdev_worst = vdev_now
  set vdev_where = xdut.xcore.xmv2:gate-source
end
let vdev_now = vecmax(abs(v(xdut.xcore.varn) - v(vtune)))
let vdev_device = max(vdev_device, vdev_now)
if vdev_now > vdev_worst
  let vdev_worst = vdev_now
  set vdev_where = xdut.xcore.xmv2:gate-drain
end
echo "vdev xdut.xcore.xmv2 $&vdev_device V"

let vdev_device = 0
let vdev_now = vecmax(abs(v(b0)))
let vdev_device = max(vdev_device, vdev_now)
if vdev_now > vdev_worst
  let vdev_worst = vdev_now
  set vdev_where = xdut.xcore.xbit0.xn1:gate-source
end
let vdev_now = vecmax(abs(v(b0) - v(xdut.xcore.xbit0.bn)))
let vdev_device = max(vdev_device, vdev_now)
if vdev_now > vdev_worst
  let vdev_worst = vdev_now
  set vdev_where = xdut.xcore.xbit0.xn1:gate-drain
end
let vdev_now = vecmax(abs(v(xdut.xcore.xbit0.bn)))
let vdev_device = max(vdev_device, vdev_now)
if vdev_now > vdev_worst
  let vdev_worst = vdev_now
  set vdev_where = xdut.xcore.xbit0.xn1:drain-source
end
echo "vdev xdut.xcore.xbit0.xn1 $&vdev_device V"

let vdev_device = 0
let vdev_now = vecmax(abs(v(b0) - v(vddm)))
let vdev_device = max(vdev_device, vdev_now)
if vdev_now > vdev_worst
  let vdev_worst = vdev_now
  set vdev_where = xdut.xcore.xbit0.xp1:gate-source
end
let vdev_now = vecmax(abs(v(b0) - v(xdut.xcore.xbit0.bn)))
let vdev_device = max(vdev_device, vdev_now)
if vdev_now > vdev_worst
  let vdev_worst = vdev_now
  set vdev_where = xdut.xcore.xbit0.xp1:gate-drain
end
let vdev_now = vecmax(abs(v(xdut.xcore.xbit0.bn) - v(vddm)))
let vdev_device = max(vdev_device, vdev_now)
if vdev_now > vdev_worst
  let vdev_worst = vdev_now
  set vdev_where = xdut.xcore.xbit0.xp1:drain-source
end
echo "vdev xdut.xcore.xbit0.xp1 $&vdev_device V"

let vdev_device = 0
let vdev_now = vecmax(abs(v(xdut.settle) - v(vddm)))
let vdev_device = max(vdev_device, vdev_now)
if vdev_now > vdev_worst
  let vdev_worst = vdev_now
  set vdev_where = xdut.xcore.xbit0.xp2b:gate-source
end
let vdev_now = vecmax(abs(v(xdut.settle) - v(xdut.xcore.xbit0.gp)))
let vdev_device = max(vdev_device, vdev_now)
if vdev_now > vdev_worst
  let vdev_worst = vdev_now
  set vdev_where = xdut.xcore.xbit0.xp2b:gate-drain
end
let vdev_now = vecmax(abs(v(xdut.xcore.xbit0.gp) - v(vddm)))
let vdev_device = max(vdev_device, vdev_now)
if vdev_now > vdev_worst
  let vdev_worst = vdev_now
  set vdev_where = xdut.xcore.xbit0.xp2b:drain-source
end
echo "vdev xdut.xcore.xbit0.xp2b $&vdev_device V"

let vdev_device = 0
let vdev_now = vecmax(abs(v(xdut.xcore.xbit0.bn) - v(xdut.xcore.xbit0.gp)))
let vdev_device = max(vdev_device, vdev_now)
if vdev_now > vdev_worst
  let vdev_worst = vdev_now
  set vdev_where = xdut.xcore.xbit0.xp2c:gate-source
end
let vdev_now = vecmax(abs(v(xdut.xcore.xbit0.bn) - v(xdut.xcore.gate0)))
let vdev_device = max(vdev_device, vdev_now)
if vdev_now > vdev_worst
  let vdev_worst = vdev_now
  set vdev_where = xdut.xcore.xbit0.xp2c:gate-drain
end
let vdev_now = vecmax(abs(v(xdut.xcore.gate0) - v(xdut.xcore.xbit0.gp)))
let vdev_device = max(vdev_device, vdev_now)
if vdev_now > vdev_worst
  let vdev_worst = vdev_now
  set vdev_where = xdut.xcore.xbit0.xp2c:drain-source
end
echo "vdev xdut.xcore.xbit0.xp2c $&vdev_device V"

let vdev_device = 0
let vdev_now = vecmax(abs(v(xdut.xcore.xbit0.bn)))
let vdev_device = max(vdev_device, vdev_now)
if vdev_now > vdev_worst
  let vdev_worst = vdev_now
  set vdev_where = xdut.xcore.xbit0.xn2a:gate-source
end
let vdev_now = vecmax(abs(v(xdut.xcore.xbit0.bn) - v(xdut.xcore.gate0)))
let vdev_device = max(vdev_device, vdev_now)
if vdev_now > vdev_worst
  let vdev_worst = vdev_now
  set vdev_where = xdut.xcore.xbit0.xn2a:gate-drain
end
let vdev_now = vecmax(abs(v(xdut.xcore.gate0)))
let vdev_device = max(vdev_device, vdev_now)
if vdev_now > vdev_worst
  let vdev_worst = vdev_now
  set vdev_where = xdut.xcore.xbit0.xn2a:drain-source
end
echo "vdev xdut.xcore.xbit0.xn2a $&vdev_device V"

let vdev_device = 0
let vdev_now = vecmax(abs(v(xdut.settle)))
let vdev_device = max(vdev_device, vdev_now)
if vdev_now > vdev_worst
  let vdev_worst = vdev_now
  set vdev_where = xdut.xcore.xbit0.xn2c:gate-source
end
let vdev_now = vecmax(abs(v(xdut.settle) - v(xdut.xcore.gate0)))
let vdev_device = max(vdev_device, vdev_now)
if vdev_now > vdev_worst
  let vdev_worst = vdev_now
  set vdev_where = xdut.xcore.xbit0.xn2c:gate-drain
end
let vdev_now = vecmax(abs(v(xdut.xcore.gate0)))
let vdev_device = max(vdev_device, vdev_now)
if vdev_now > vdev_worst
  let vdev_worst = vdev_now
  set vdev_where = xdut.xcore.xbit0.xn2c:drain-source
end
echo "vdev xdut.xcore.xbit0.xn2c $&vdev_device V"

let vdev_device = 0
let vdev_now = vecmax(abs(v(xdut.xcore.gate0)))
let vdev_device = max(vdev_device, vdev_now)
if vdev_now > vdev_worst
  let vdev_worst = vdev_now
  set vdev_where = xdut.xcore.xbit0.xn4:gate-source
end
let vdev_now = vecmax(abs(v(xdut.xcore.gate0) - v(xdut.xcore.xbit0.gateb)))
let vdev_device = max(vdev_device, vdev_now)
if vdev_now > vdev_worst
  let vdev_worst = vdev_now
  set vdev_where = xdut.xcore.xbit0.xn4:gate-drain
end
let vdev_now = vecmax(abs(v(xdut.xcore.xbit0.gateb)))
let vdev_device = max(vdev_device, vdev_now)
if vdev_now > vdev_worst
  let vdev_worst = vdev_now
  set vdev_where = xdut.xcore.xbit0.xn4:drain-source
end
echo "vdev xdut.xcore.xbit0.xn4 $&vdev_device V"

let vdev_device = 0
let vdev_now = vecmax(abs(v(xdut.xcore.gate0) - v(vddm)))
let vdev_device = max(vdev_device, vdev_now)
if vdev_now > vdev_worst
  let vdev_worst = vdev_now
  set vdev_where = xdut.xcore.xbit0.xp4:gate-source
end
let vdev_now = vecmax(abs(v(xdut.xcore.gate0) - v(xdut.xcore.xbit0.gateb)))
let vdev_device = max(vdev_device, vdev_now)
if vdev_now > vdev_worst
  let vdev_worst = vdev_now
  set vdev_where = xdut.xcore.xbit0.xp4:gate-drain
end
let vdev_now = vecmax(abs(v(xdut.xcore.xbit0.gateb) - v(vddm)))
let vdev_device = max(vdev_device, vdev_now)
if vdev_now > vdev_worst
  let vdev_worst = vdev_now
  set vdev_where = xdut.xcore.xbit0.xp4:drain-source
end
echo "vdev xdut.xcore.xbit0.xp4 $&vdev_device V"

let vdev_device = 0
let vdev_now = vecmax(abs(v(xdut.xcore.gate0) - v(xdut.vbank_lo)))
let vdev_device = max(vdev_device, vdev_now)
if vdev_now > vdev_worst
  let vdev_worst = vdev_now
  set vdev_where = xdut.xcore.xbit0.xn3:gate-source
end
let vdev_now = vecmax(abs(v(xdut.xcore.gate0) - v(xdut.xcore.bias0)))
let vdev_device = max(vdev_device, vdev_now)
if vdev_now > vdev_worst
  let vdev_worst = vdev_now
  set vdev_where = xdut.xcore.xbit0.xn3:gate-drain
end
let vdev_now = vecmax(abs(v(xdut.xcore.bias0) - v(xdut.vbank_lo)))
let vdev_device = max(vdev_device, vdev_now)
if vdev_now > vdev_worst
  let vdev_worst = vdev_now
  set vdev_where = xdut.xcore.xbit0.xn3:drain-source
end
echo "vdev xdut.xcore.xbit0.xn3 $&vdev_device V"

let vdev_device = 0
let vdev_now = vecmax(abs(v(xdut.xcore.xbit0.gateb) - v(xdut.vbank)))
let vdev_device = max(vdev_device, vdev_now)
if vdev_now > vdev_worst
  let vdev_worst = vdev_now
  set vdev_where = xdut.xcore.xbit0.xn5:gate-source
end
let vdev_now = vecmax(abs(v(xdut.xcore.xbit0.gateb) - v(xdut.xcore.bias0)))
let vdev_device = max(vdev_device, vdev_now)
if vdev_now > vdev_worst
  let vdev_worst = vdev_now
  set vdev_where = xdut.xcore.xbit0.xn5:gate-drain
end
let vdev_now = vecmax(abs(v(xdut.xcore.bias0) - v(xdut.vbank)))
let vdev_device = max(vdev_device, vdev_now)
if vdev_now > vdev_worst
  let vdev_worst = vdev_now
  set vdev_where = xdut.xcore.xbit0.xn5:drain-source
end
echo "vdev xdut.xcore.xbit0.xn5 $&vdev_device V"

let vdev_device = 0
let vdev_now = vecmax(abs(v(xdut.xcore.gate0) - v(xdut.vbank)))
let vdev_device = max(vdev_device, vdev_now)
if vdev_now > vdev_worst
  let vdev_worst = vdev_now
  set vdev_where = xdut.xcore.xbit0.xp3:gate-source
end
let vdev_now = vecmax(abs(v(xdut.xcore.gate0) - v(xdut.xcore.bias0)))
let vdev_device = max(vdev_device, vdev_now)
if vdev_now > vdev_worst
  let vdev_worst = vdev_now
  set vdev_where = xdut.xcore.xbit0.xp3:gate-drain
end
let vdev_now = vecmax(abs(v(xdut.xcore.bias0) - v(xdut.vbank)))
let vdev_device = max(vdev_device, vdev_now)
if vdev_now > vdev_worst
  let vdev_worst = vdev_now
  set vdev_where = xdut.xcore.xbit0.xp3:drain-source
end
echo "vdev xdut.xcore.xbit0.xp3 $&vdev_device V"

let vdev_device = 0
let vdev_now = vecmax(abs(v(b1)))
let vdev_device = max(vdev_device, vdev_now)
if vdev_now > vdev_worst
  let vdev_worst = vdev_now
  set vdev_where = xdut.xcore.xbit1.xn1:gate-source
end
let vdev_now = vecmax(abs(v(b1) - v(xdut.xcore.xbit1.bn)))
let vdev_device = max(vdev_device, vdev_now)
if vdev_now > vdev_worst
  let vdev_worst = vdev_now
  set vdev_where = xdut.xcore.xbit1.xn1:gate-drain
end
let vdev_now = vecmax(abs(v(xdut.xcore.xbit1.bn)))
let vdev_device = max(vdev_device, vdev_now)
if vdev_now > vdev_worst
  let vdev_worst = vdev_now
  set vdev_where = xdut.xcore.xbit1.xn1:drain-source
end
echo "vdev xdut.xcore.xbit1.xn1 $&vdev_device V"

let vdev_device = 0
let vdev_now = vecmax(abs(v(b1) - v(vddm)))
let vdev_device = max(vdev_device, vdev_now)
if vdev_now > vdev_worst
  let vdev_worst = vdev_now
  set vdev_where = xdut.xcore.xbit1.xp1:gate-source
end
let vdev_now = vecmax(abs(v(b1) - v(xdut.xcore.xbit1.bn)))
let vdev_device = max(vdev_device, vdev_now)
if vdev_now > vdev_worst
  let vdev_worst = vdev_now
  set vdev_where = xdut.xcore.xbit1.xp1:gate-drain
end
let vdev_now = vecmax(abs(v(xdut.xcore.xbit1.bn) - v(vddm)))
let vdev_device = max(vdev_device, vdev_now)
if vdev_now > vdev_worst
  let vdev_worst = vdev_now
  set vdev_where = xdut.xcore.xbit1.xp1:drain-source
end
echo "vdev xdut.xcore.xbit1.xp1 $&vdev_device V"

let vdev_device = 0
let vdev_now = vecmax(abs(v(xdut.settle) - v(vddm)))
let vdev_device = max(vdev_device, vdev_now)
if vdev_now > vdev_worst
  let vdev_worst = vdev_now
  set vdev_where = xdut.xcore.xbit1.xp2b:gate-source
end
let vdev_now = vecmax(abs(v(xdut.settle) - v(xdut.xcore.xbit1.gp)))
let vdev_device = max(vdev_device, vdev_now)
if vdev_now > vdev_worst
  let vdev_worst = vdev_now
  set vdev_where = xdut.xcore.xbit1.xp2b:gate-drain
end
let vdev_now = vecmax(abs(v(xdut.xcore.xbit1.gp) - v(vddm)))
let vdev_device = max(vdev_device, vdev_now)
if vdev_now > vdev_worst
  let vdev_worst = vdev_now
  set vdev_where = xdut.xcore.xbit1.xp2b:drain-source
end
echo "vdev xdut.xcore.xbit1.xp2b $&vdev_device V"

let vdev_device = 0
let vdev_now = vecmax(abs(v(xdut.xcore.xbit1.bn) - v(xdut.xcore.xbit1.gp)))
let vdev_device = max(vdev_device, vdev_now)
if vdev_now > vdev_worst
  let vdev_worst = vdev_now
  set vdev_where = xdut.xcore.xbit1.xp2c:gate-source
end
let vdev_now = vecmax(abs(v(xdut.xcore.xbit1.bn) - v(xdut.xcore.gate1)))
let vdev_device = max(vdev_device, vdev_now)
if vdev_now > vdev_worst
  let vdev_worst = vdev_now
  set vdev_where = xdut.xcore.xbit1.xp2c:gate-drain
end
let vdev_now = vecmax(abs(v(xdut.xcore.gate1) - v(xdut.xcore.xbit1.gp)))
let vdev_device = max(vdev_device, vdev_now)
if vdev_now > vdev_worst
  let vdev_worst = vdev_now
  set vdev_where = xdut.xcore.xbit1.xp2c:drain-source
end
echo "vdev xdut.xcore.xbit1.xp2c $&vdev_device V"

let vdev_device = 0
let vdev_now = vecmax(abs(v(xdut.xcore.xbit1.bn)))
let vdev_device = max(vdev_device, vdev_now)
if vdev_now > vdev_worst
  let vdev_worst = vdev_now
  set vdev_where = xdut.xcore.xbit1.xn2a:gate-source
end
let vdev_now = vecmax(abs(v(xdut.xcore.xbit1.bn) - v(xdut.xcore.gate1)))
let vdev_device = max(vdev_device, vdev_now)
if vdev_now > vdev_worst
  let vdev_worst = vdev_now
  set vdev_where = xdut.xcore.xbit1.xn2a:gate-drain
end
let vdev_now = vecmax(abs(v(xdut.xcore.gate1)))
let vdev_device = max(vdev_device, vdev_now)
if vdev_now > vdev_worst
  let vdev_worst = vdev_now
  set vdev_where = xdut.xcore.xbit1.xn2a:drain-source
end
echo "vdev xdut.xcore.xbit1.xn2a $&vdev_device V"

let vdev_device = 0
let vdev_now = vecmax(abs(v(xdut.settle)))
let vdev_device = max(vdev_device, vdev_now)
if vdev_now > vdev_worst
  let vdev_worst = vdev_now
  set vdev_where = xdut.xcore.xbit1.xn2c:gate-source
end
let vdev_now = vecmax(abs(v(xdut.settle) - v(xdut.xcore.gate1)))
let vdev_device = max(vdev_device, vdev_now)
if vdev_now > vdev_worst
  let vdev_worst = vdev_now
  set vdev_where = xdut.xcore.xbit1.xn2c:gate-drain
end
let vdev_now = vecmax(abs(v(xdut.xcore.gate1)))
let vdev_device = max(vdev_device, vdev_now)
if vdev_now > vdev_worst
  let vdev_worst = vdev_now
  set vdev_where = xdut.xcore.xbit1.xn2c:drain-source
end
echo "vdev xdut.xcore.xbit1.xn2c $&vdev_device V"

let vdev_device = 0
let vdev_now = vecmax(abs(v(xdut.xcore.gate1)))
let vdev_device = max(vdev_device, vdev_now)
if vdev_now > vdev_worst
  let vdev_worst = vdev_now
  set vdev_where = xdut.xcore.xbit1.xn4:gate-source
end
let vdev_now = vecmax(abs(v(xdut.xcore.gate1) - v(xdut.xcore.xbit1.gateb)))
let vdev_device = max(vdev_device, vdev_now)
if vdev_now > vdev_worst
  let vdev_worst = vdev_now
  set vdev_where = xdut.xcore.xbit1.xn4:gate-drain
end
let vdev_now = vecmax(abs(v(xdut.xcore.xbit1.gateb)))
let vdev_device = max(vdev_device, vdev_now)
if vdev_now > vdev_worst
  let vdev_worst = vdev_now
  set vdev_where = xdut.xcore.xbit1.xn4:drain-source
end
echo "vdev xdut.xcore.xbit1.xn4 $&vdev_device V"

let vdev_device = 0
let vdev_now = vecmax(abs(v(xdut.xcore.gate1) - v(vddm)))
let vdev_device = max(vdev_device, vdev_now)
if vdev_now > vdev_worst
  let vdev_worst = vdev_now
  set vdev_where = xdut.xcore.xbit1.xp4:gate-source
end
let vdev_now = vecmax(abs(v(xdut.xcore.gate1) - v(xdut.xcore.xbit1.gateb)))
let vdev_device = max(vdev_device, vdev_now)
if vdev_now > vdev_worst
  let vdev_worst = vdev_now
  set vdev_where = xdut.xcore.xbit1.xp4:gate-drain
end
let vdev_now = vecmax(abs(v(xdut.xcore.xbit1.gateb) - v(vddm)))
let vdev_device = max(vdev_device, vdev_now)
if vdev_now > vdev_worst
  let vdev_worst = vdev_now
  set vdev_where = xdut.xcore.xbit1.xp4:drain-source
end
echo "vdev xdut.xcore.xbit1.xp4 $&vdev_device V"

let vdev_device = 0
let vdev_now = vecmax(abs(v(xdut.xcore.gate1) - v(xdut.vbank_lo)))
let vdev_device = max(vdev_device, vdev_now)
if vdev_now > vdev_worst
  let vdev_worst = vdev_now
  set vdev_where = xdut.xcore.xbit1.xn3:gate-source
end
let vdev_now = vecmax(abs(v(xdut.xcore.gate1) - v(xdut.xcore.bias1)))
let vdev_device = max(vdev_device, vdev_now)
if vdev_now > vdev_worst
  let vdev_worst = vdev_now
  set vdev_where = xdut.xcore.xbit1.xn3:gate-drain
end
let vdev_now = vecmax(abs(v(xdut.xcore.bias1) - v(xdut.vbank_lo)))
let vdev_device = max(vdev_device, vdev_now)
if vdev_now > vdev_worst
  let vdev_worst = vdev_now
  set vdev_where = xdut.xcore.xbit1.xn3:drain-source
end
echo "vdev xdut.xcore.xbit1.xn3 $&vdev_device V"

let vdev_device = 0
let vdev_now = vecmax(abs(v(xdut.xcore.xbit1.gateb) - v(xdut.vbank)))
let vdev_device = max(vdev_device, vdev_now)
if vdev_now > vdev_worst
  let vdev_worst = vdev_now
  set vdev_where = xdut.xcore.xbit1.xn5:gate-source
end
let vdev_now = vecmax(abs(v(xdut.xcore.xbit1.gateb) - v(xdut.xcore.bias1)))
let vdev_device = max(vdev_device, vdev_now)
if vdev_now > vdev_worst
  let vdev_worst = vdev_now
  set vdev_where = xdut.xcore.xbit1.xn5:gate-drain
end
let vdev_now = vecmax(abs(v(xdut.xcore.bias1) - v(xdut.vbank)))
let vdev_device = max(vdev_device, vdev_now)
if vdev_now > vdev_worst
  let vdev_worst = vdev_now
  set vdev_where = xdut.xcore.xbit1.xn5:drain-source
end
echo "vdev xdut.xcore.xbit1.xn5 $&vdev_device V"

let vdev_device = 0
let vdev_now = vecmax(abs(v(xdut.xcore.gate1) - v(xdut.vbank)))
let vdev_device = max(vdev_device, vdev_now)
if vdev_now > vdev_worst
  let vdev_worst = vdev_now
  set vdev_where = xdut.xcore.xbit1.xp3:gate-source
end
let vdev_now = vecmax(abs(v(xdut.xcore.gate1) - v(xdut.xcore.bias1)))
let vdev_device = max(vdev_device, vdev_now)
if vdev_now > vdev_worst
  let vdev_worst = vdev_now
  set vdev_where = xdut.xcore.xbit1.xp3:gate-drain
end
let vdev_now = vecmax(abs(v(xdut.xcore.bias1) - v(xdut.vbank)))
let vdev_device = max(vdev_device, vdev_now)
if vdev_now > vdev_worst
  let vdev_worst = vdev_now
  set vdev_where = xdut.xcore.xbit1.xp3:drain-source
end
echo "vdev xdut.xcore.xbit1.xp3 $&vdev_device V"

let vdev_device = 0
let vdev_now = vecmax(abs(v(b2)))
let vdev_device = max(vdev_device, vdev_now)
if vdev_now > vdev_worst
  let vdev_worst = vdev_now
  set vdev_where = xdut.xcore.xbit2.xn1:gate-source
end
let vdev_now = vecmax(abs(v(b2) - v(xdut.xcore.xbit2.bn)))
let vdev_device = max(vdev_device, vdev_now)
if vdev_now > vdev_worst
  let vdev_worst = vdev_now
  set vdev_where = xdut.xcore.xbit2.xn1:gate-drain
end
let vdev_now = vecmax(abs(v(xdut.xcore.xbit2.bn)))
let vdev_device = max(vdev_device, vdev_now)
if vdev_now > vdev_worst
  let vdev_worst = vdev_now
  set vdev_where = xdut.xcore.xbit2.xn1:drain-source
end
echo "vdev xdut.xcore.xbit2.xn1 $&vdev_device V"

let vdev_device = 0
let vdev_now = vecmax(abs(v(b2) - v(vddm)))
let vdev_device = max(vdev_device, vdev_now)
if vdev_now > vdev_worst
  let vdev_worst = vdev_now
  set vdev_where = xdut.xcore.xbit2.xp1:gate-source
end
let vdev_now = vecmax(abs(v(b2) - v(xdut.xcore.xbit2.bn)))
let vdev_device = max(vdev_device, vdev_now)
if vdev_now > vdev_worst
  let vdev_worst = vdev_now
  set vdev_where = xdut.xcore.xbit2.xp1:gate-drain
end
let vdev_now = vecmax(abs(v(xdut.xcore.xbit2.bn) - v(vddm)))
let vdev_device = max(vdev_device, vdev_now)
if vdev_now > vdev_worst
  let vdev_worst = vdev_now
  set vdev_where = xdut.xcore.xbit2.xp1:drain-source
end
echo "vdev xdut.xcore.xbit2.xp1 $&vdev_device V"

let vdev_device = 0
let vdev_now = vecmax(abs(v(xdut.settle) - v(vddm)))
let vdev_device = max(vdev_device, vdev_now)
if vdev_now > vdev_worst
  let vdev_worst = vdev_now
  set vdev_where = xdut.xcore.xbit2.xp2b:gate-source
end
let vdev_now = vecmax(abs(v(xdut.settle) - v(xdut.xcore.xbit2.gp)))
let vdev_device = max(vdev_device, vdev_now)
if vdev_now > vdev_worst
  let vdev_worst = vdev_now
  set vdev_where = xdut.xcore.xbit2.xp2b:gate-drain
end
let vdev_now = vecmax(abs(v(xdut.xcore.xbit2.gp) - v(vddm)))
let vdev_device = max(vdev_device, vdev_now)
if vdev_now > vdev_worst
  let vdev_worst = vdev_now
  set vdev_where = xdut.xcore.xbit2.xp2b:drain-source
end
echo "vdev xdut.xcore.xbit2.xp2b $&vdev_device V"

let vdev_device = 0
let vdev_now = vecmax(abs(v(xdut.xcore.xbit2.bn) - v(xdut.xcore.xbit2.gp)))
let vdev_device = max(vdev_device, vdev_now)
if vdev_now > vdev_worst
  let vdev_worst = vdev_now
  set vdev_where = xdut.xcore.xbit2.xp2c:gate-source
end
let vdev_now = vecmax(abs(v(xdut.xcore.xbit2.bn) - v(xdut.xcore.gate2)))
let vdev_device = max(vdev_device, vdev_now)
if vdev_now > vdev_worst
  let vdev_worst = vdev_now
  set vdev_where = xdut.xcore.xbit2.xp2c:gate-drain
end
let vdev_now = vecmax(abs(v(xdut.xcore.gate2) - v(xdut.xcore.xbit2.gp)))
let vdev_device = max(vdev_device, vdev_now)
if vdev_now > vdev_worst
  let vdev_worst = vdev_now
  set vdev_where = xdut.xcore.xbit2.xp2c:drain-source
end
echo "vdev xdut.xcore.xbit2.xp2c $&vdev_device V"

let vdev_device = 0
let vdev_now = vecmax(abs(v(xdut.xcore.xbit2.bn)))
let vdev_device = max(vdev_device, vdev_now)
if vdev_now > vdev_worst
  let vdev_worst = vdev_now
  set vdev_where = xdut.xcore.xbit2.xn2a:gate-source
end
let vdev_now = vecmax(abs(v(xdut.xcore.xbit2.bn) - v(xdut.xcore.gate2)))
let vdev_device = max(vdev_device, vdev_now)
if vdev_now > vdev_worst
  let vdev_worst = vdev_now
  set vdev_where = xdut.xcore.xbit2.xn2a:gate-drain
end
let vdev_now = vecmax(abs(v(xdut.xcore.gate2)))
let vdev_device = max(vdev_device, vdev_now)
if vdev_now > vdev_worst
  let vdev_worst = vdev_now
  set vdev_where = xdut.xcore.xbit2.xn2a:drain-source
end
echo "vdev xdut.xcore.xbit2.xn2a $&vdev_device V"

let vdev_device = 0
let vdev_now = vecmax(abs(v(xdut.settle)))
let vdev_device = max(vdev_device, vdev_now)
if vdev_now > vdev_worst
  let vdev_worst = vdev_now
  set vdev_where = xdut.xcore.xbit2.xn2c:gate-source
end
let vdev_now = vecmax(abs(v(xdut.settle) - v(xdut.xcore.gate2)))
let vdev_device = max(vdev_device, vdev_now)
if vdev_now > vdev_worst
  let vdev_worst = vdev_now
  set vdev_where = xdut.xcore.xbit2.xn2c:gate-drain
end
let vdev_now = vecmax(abs(v(xdut.xcore.gate2)))
let vdev_device = max(vdev_device, vdev_now)
if vdev_now > vdev_worst
  let vdev_worst = vdev_now
  set vdev_where = xdut.xcore.xbit2.xn2c:drain-source
end
echo "vdev xdut.xcore.xbit2.xn2c $&vdev_device V"

let vdev_device = 0
let vdev_now = vecmax(abs(v(xdut.xcore.gate2)))
let vdev_device = max(vdev_device, vdev_now)
if vdev_now > vdev_worst
  let vdev_worst = vdev_now
  set vdev_where = xdut.xcore.xbit2.xn4:gate-source
end
let vdev_now = vecmax(abs(v(xdut.xcore.gate2) - v(xdut.xcore.xbit2.gateb)))
let vdev_device = max(vdev_device, vdev_now)
if vdev_now > vdev_worst
  let vdev_worst = vdev_now
  set vdev_where = xdut.xcore.xbit2.xn4:gate-drain
end
let vdev_now = vecmax(abs(v(xdut.xcore.xbit2.gateb)))
let vdev_device = max(vdev_device, vdev_now)
if vdev_now > vdev_worst
  let vdev_worst = vdev_now
  set vdev_where = xdut.xcore.xbit2.xn4:drain-source
end
echo "vdev xdut.xcore.xbit2.xn4 $&vdev_device V"

let vdev_device = 0
let vdev_now = vecmax(abs(v(xdut.xcore.gate2) - v(vddm)))
let vdev_device = max(vdev_device, vdev_now)
if vdev_now > vdev_worst
  let vdev_worst = vdev_now
  set vdev_where = xdut.xcore.xbit2.xp4:gate-source
end
let vdev_now = vecmax(abs(v(xdut.xcore.gate2) - v(xdut.xcore.xbit2.gateb)))
let vdev_device = max(vdev_device, vdev_now)
if vdev_now > vdev_worst
  let vdev_worst = vdev_now
  set vdev_where = xdut.xcore.xbit2.xp4:gate-drain
end
let vdev_now = vecmax(abs(v(xdut.xcore.xbit2.gateb) - v(vddm)))
let vdev_device = max(vdev_device, vdev_now)
if vdev_now > vdev_worst
  let vdev_worst = vdev_now
  set vdev_where = xdut.xcore.xbit2.xp4:drain-source
end
echo "vdev xdut.xcore.xbit2.xp4 $&vdev_device V"

let vdev_device = 0
let vdev_now = vecmax(abs(v(xdut.xcore.gate2) - v(xdut.vbank_lo)))
let vdev_device = max(vdev_device, vdev_now)
if vdev_now > vdev_worst
  let vdev_worst = vdev_now
  set vdev_where = xdut.xcore.xbit2.xn3:gate-source
end
let vdev_now = vecmax(abs(v(xdut.xcore.gate2) - v(xdut.xcore.bias2)))
let vdev_device = max(vdev_device, vdev_now)
if vdev_now > vdev_worst
  let vdev_worst = vdev_now
  set vdev_where = xdut.xcore.xbit2.xn3:gate-drain
end
let vdev_now = vecmax(abs(v(xdut.xcore.bias2) - v(xdut.vbank_lo)))
let vdev_device = max(vdev_device, vdev_now)
if vdev_now > vdev_worst
  let vdev_worst = vdev_now
  set vdev_where = xdut.xcore.xbit2.xn3:drain-source
end
echo "vdev xdut.xcore.xbit2.xn3 $&vdev_device V"

let vdev_device = 0
let vdev_now = vecmax(abs(v(xdut.xcore.xbit2.gateb) - v(xdut.vbank)))
let vdev_device = max(vdev_device, vdev_now)
if vdev_now > vdev_worst
  let vdev_worst = vdev_now
  set vdev_where = xdut.xcore.xbit2.xn5:gate-source
end
let vdev_now = vecmax(abs(v(xdut.xcore.xbit2.gateb) - v(xdut.xcore.bias2)))
let vdev_device = max(vdev_device, vdev_now)
if vdev_now > vdev_worst
  let vdev_worst = vdev_now
  set vdev_where = xdut.xcore.xbit2.xn5:gate-drain
end
let vdev_now = vecmax(abs(v(xdut.xcore.bias2) - v(xdut.vbank)))
let vdev_device = max(vdev_device, vdev_now)
if vdev_now > vdev_worst
  let vdev_worst = vdev_now
  set vdev_where = xdut.xcore.xbit2.xn5:drain-source
end
echo "vdev xdut.xcore.xbit2.xn5 $&vdev_device V"

let vdev_device = 0
let vdev_now = vecmax(abs(v(xdut.xcore.gate2) - v(xdut.vbank)))
let vdev_device = max(vdev_device, vdev_now)
if vdev_now > vdev_worst
  let vdev_worst = vdev_now
  set vdev_where = xdut.xcore.xbit2.xp3:gate-source
end
let vdev_now = vecmax(abs(v(xdut.xcore.gate2) - v(xdut.xcore.bias2)))
let vdev_device = max(vdev_device, vdev_now)
if vdev_now > vdev_worst
  let vdev_worst = vdev_now
  set vdev_where = xdut.xcore.xbit2.xp3:gate-drain
end
let vdev_now = vecmax(abs(v(xdut.xcore.bias2) - v(xdut.vbank)))
let vdev_device = max(vdev_device, vdev_now)
if vdev_now > vdev_worst
  let vdev_worst = vdev_now
  set vdev_where = xdut.xcore.xbit2.xp3:drain-source
end
echo "vdev xdut.xcore.xbit2.xp3 $&vdev_device V"

let vdev_device = 0
let vdev_now = vecmax(abs(v(xdut.xcore.gate0) - v(xdut.xcore.xu0.right)))
let vdev_device = max(vdev_device, vdev_now)
if vdev_now > vdev_worst
  let vdev_worst = vdev_now
  set vdev_where = xdut.xcore.xu0.xsw:gate-source
end
let vdev_now = vecmax(abs(v(xdut.xcore.gate0) - v(xdut.xcore.xu0.left)))
let vdev_device = max(vdev_device, vdev_now)
if vdev_now > vdev_worst
  let vdev_worst = vdev_now
  set vdev_where = xdut.xcore.xu0.xsw:gate-drain
end
let vdev_now = vecmax(abs(v(xdut.xcore.xu0.left) - v(xdut.xcore.xu0.right)))
let vdev_device = max(vdev_device, vdev_now)
if vdev_now > vdev_worst
  let vdev_worst = vdev_now
  set vdev_where = xdut.xcore.xu0.xsw:drain-source
end
echo "vdev xdut.xcore.xu0.xsw $&vdev_device V"

let vdev_device = 0
let vdev_now = vecmax(abs(v(xdut.xcore.gate1) - v(xdut.xcore.xu1a.right)))
let vdev_device = max(vdev_device, vdev_now)
if vdev_now > vdev_worst
  let vdev_worst = vdev_now
  set vdev_where = xdut.xcore.xu1a.xsw:gate-source
end
let vdev_now = vecmax(abs(v(xdut.xcore.gate1) - v(xdut.xcore.xu1a.left)))
let vdev_device = max(vdev_device, vdev_now)
if vdev_now > vdev_worst
  let vdev_worst = vdev_now
  set vdev_where = xdut.xcore.xu1a.xsw:gate-drain
end
let vdev_now = vecmax(abs(v(xdut.xcore.xu1a.left) - v(xdut.xcore.xu1a.right)))
let vdev_device = max(vdev_device, vdev_now)
if vdev_now > vdev_worst
  let vdev_worst = vdev_now
  set vdev_where = xdut.xcore.xu1a.xsw:drain-source
end
echo "vdev xdut.xcore.xu1a.xsw $&vdev_device V"

let vdev_device = 0
let vdev_now = vecmax(abs(v(xdut.xcore.gate1) - v(xdut.xcore.xu1b.right)))
let vdev_device = max(vdev_device, vdev_now)
if vdev_now > vdev_worst
  let vdev_worst = vdev_now
  set vdev_where = xdut.xcore.xu1b.xsw:gate-source
end
let vdev_now = vecmax(abs(v(xdut.xcore.gate1) - v(xdut.xcore.xu1b.left)))
let vdev_device = max(vdev_device, vdev_now)
if vdev_now > vdev_worst
  let vdev_worst = vdev_now
  set vdev_where = xdut.xcore.xu1b.xsw:gate-drain
end
let vdev_now = vecmax(abs(v(xdut.xcore.xu1b.left) - v(xdut.xcore.xu1b.right)))
let vdev_device = max(vdev_device, vdev_now)
if vdev_now > vdev_worst
  let vdev_worst = vdev_now
  set vdev_where = xdut.xcore.xu1b.xsw:drain-source
end
echo "vdev xdut.xcore.xu1b.xsw $&vdev_device V"

let vdev_device = 0
let vdev_now = vecmax(abs(v(xdut.xcore.gate2) - v(xdut.xcore.xu2a.right)))
let vdev_device = max(vdev_device, vdev_now)
if vdev_now > vdev_worst
  let vdev_worst = vdev_now
  set vdev_where = xdut.xcore.xu2a.xsw:gate-source
end
let vdev_now = vecmax(abs(v(xdut.xcore.gate2) - v(xdut.xcore.xu2a.left)))
let vdev_device = max(vdev_device, vdev_now)
if vdev_now > vdev_worst
  let vdev_worst = vdev_now
  set vdev_where = xdut.xcore.xu2a.xsw:gate-drain
end
let vdev_now = vecmax(abs(v(xdut.xcore.xu2a.left) - v(xdut.xcore.xu2a.right)))
let vdev_device = max(vdev_device, vdev_now)
if vdev_now > vdev_worst
  let vdev_worst = vdev_now
  set vdev_where = xdut.xcore.xu2a.xsw:drain-source
end
echo "vdev xdut.xcore.xu2a.xsw $&vdev_device V"

let vdev_device = 0
let vdev_now = vecmax(abs(v(xdut.xcore.gate2) - v(xdut.xcore.xu2b.right)))
let vdev_device = max(vdev_device, vdev_now)
if vdev_now > vdev_worst
  let vdev_worst = vdev_now
  set vdev_where = xdut.xcore.xu2b.xsw:gate-source
end
let vdev_now = vecmax(abs(v(xdut.xcore.gate2) - v(xdut.xcore.xu2b.left)))
let vdev_device = max(vdev_device, vdev_now)
if vdev_now > vdev_worst
  let vdev_worst = vdev_now
  set vdev_where = xdut.xcore.xu2b.xsw:gate-drain
end
let vdev_now = vecmax(abs(v(xdut.xcore.xu2b.left) - v(xdut.xcore.xu2b.right)))
let vdev_device = max(vdev_device, vdev_now)
if vdev_now > vdev_worst
  let vdev_worst = vdev_now
  set vdev_where = xdut.xcore.xu2b.xsw:drain-source
end
echo "vdev xdut.xcore.xu2b.xsw $&vdev_device V"

let vdev_device = 0
let vdev_now = vecmax(abs(v(xdut.xcore.gate2) - v(xdut.xcore.xu2c.right)))
let vdev_device = max(vdev_device, vdev_now)
if vdev_now > vdev_worst
  let vdev_worst = vdev_now
  set vdev_where = xdut.xcore.xu2c.xsw:gate-source
end
let vdev_now = vecmax(abs(v(xdut.xcore.gate2) - v(xdut.xcore.xu2c.left)))
let vdev_device = max(vdev_device, vdev_now)
if vdev_now > vdev_worst
  let vdev_worst = vdev_now
  set vdev_where = xdut.xcore.xu2c.xsw:gate-drain
end
let vdev_now = vecmax(abs(v(xdut.xcore.xu2c.left) - v(xdut.xcore.xu2c.right)))
let vdev_device = max(vdev_device, vdev_now)
if vdev_now > vdev_worst
  let vdev_worst = vdev_now
  set vdev_where = xdut.xcore.xu2c.xsw:drain-source
end
echo "vdev xdut.xcore.xu2c.xsw $&vdev_device V"

let vdev_device = 0
let vdev_now = vecmax(abs(v(xdut.xcore.gate2) - v(xdut.xcore.xu2d.right)))
let vdev_device = max(vdev_device, vdev_now)
if vdev_now > vdev_worst
  let vdev_worst = vdev_now
  set vdev_where = xdut.xcore.xu2d.xsw:gate-source
end
let vdev_now = vecmax(abs(v(xdut.xcore.gate2) - v(xdut.xcore.xu2d.left)))
let vdev_device = max(vdev_device, vdev_now)
if vdev_now > vdev_worst
  let vdev_worst = vdev_now
  set vdev_where = xdut.xcore.xu2d.xsw:gate-drain
end
let vdev_now = vecmax(abs(v(xdut.xcore.xu2d.left) - v(xdut.xcore.xu2d.right)))
let vdev_device = max(vdev_device, vdev_now)
if vdev_now > vdev_worst
  let vdev_worst = vdev_now
  set vdev_where = xdut.xcore.xu2d.xsw:drain-source
end
echo "vdev xdut.xcore.xu2d.xsw $&vdev_device V"

* hold the worst to 1.95 V or the supply, whichever is higher
let vdev_bound = max(1.95, vecmax(v(vddm)))
let vdev_margin_mv = 1000 * (vdev_bound - vdev_worst)
echo "vdev worst $vdev_where at $&vdev_worst V against $&vdev_bound V"
echo "vdev_margin_mv = $&vdev_margin_mv"
.endc
