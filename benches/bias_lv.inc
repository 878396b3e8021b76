* ==============================================================================
* bias_lv.inc  --  largest terminal voltage of the bias op-amp's lv devices
* ==============================================================================

* control fragment: xbias is kw_ptat with inputs on ia and ibb
let lv_max_v = 0
let lv_pair = vecmax(abs(v(xbias.xamp.tail) - v(xbias.xamp.nd)))
if lv_pair gt lv_max_v
  let lv_max_v = lv_pair
end
let lv_pair = vecmax(abs(v(xbias.xamp.tail) - v(ia)))
if lv_pair gt lv_max_v
  let lv_max_v = lv_pair
end
let lv_pair = vecmax(abs(v(xbias.xamp.nd) - v(ia)))
if lv_pair gt lv_max_v
  let lv_max_v = lv_pair
end
let lv_pair = vecmax(abs(v(xbias.xamp.tail) - v(xbias.xamp.n1)))
if lv_pair gt lv_max_v
  let lv_max_v = lv_pair
end
let lv_pair = vecmax(abs(v(xbias.xamp.tail) - v(ibb)))
if lv_pair gt lv_max_v
  let lv_max_v = lv_pair
end
let lv_pair = vecmax(abs(v(xbias.xamp.n1) - v(ibb)))
if lv_pair gt lv_max_v
  let lv_max_v = lv_pair
end
let lv_pair = vecmax(abs(v(xbias.xamp.nd)))
if lv_pair gt lv_max_v
  let lv_max_v = lv_pair
end
let lv_pair = vecmax(abs(v(xbias.xamp.n1)))
if lv_pair gt lv_max_v
  let lv_max_v = lv_pair
end
let lv_pair = vecmax(abs(v(xbias.xamp.n1) - v(xbias.xamp.nd)))
if lv_pair gt lv_max_v
  let lv_max_v = lv_pair
end
let lv_pair = vecmax(abs(v(xbias.xamp.nc)))
if lv_pair gt lv_max_v
  let lv_max_v = lv_pair
end
let lv_pair = vecmax(abs(v(xbias.xamp.nc) - v(xbias.xamp.n1)))
if lv_pair gt lv_max_v
  let lv_max_v = lv_pair
end
let lv_pair = vecmax(abs(v(xbias.xamp.nb)))
if lv_pair gt lv_max_v
  let lv_max_v = lv_pair
end
