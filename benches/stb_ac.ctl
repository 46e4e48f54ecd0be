* ----------------------------------------------------------------------------
* stb_ac.ctl  loop gain by Tian's method
* ----------------------------------------------------------------------------
* loop gain by Tian's method: T = (Tv Ti - 1) / (Tv + Ti + 2)
ac dec 20 10 1g
let v_oo = v(oo)
let v_md = v(mdg)
alter vi acmag = 0
alter ii acmag = 1
ac dec 20 10 1g
let ib = -i(vi)
let ia = 1 - ib
let tv = -ac1.v_oo / ac1.v_md
let ti = ia / ib
let t = (tv * ti - 1) / (tv + ti + 2)
wrdata @table@.txt t
