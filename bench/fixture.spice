* shared testbench parts

* ideal 1:1 balun
.subckt balun single p n tap
ep pi tap single 0 0.5
en ni tap single 0 -0.5
vp pi p 0
vn ni n 0
fp single 0 vp 0.5
fn single 0 vn -0.5
.ends balun

* 100 uA reference from a pmos mirror of kit devices
.subckt reference supply iref
isink d 0 100u
xmd d d supply supply sg13_lv_pmos w=320u l=2u ng=32
xmo iref d supply supply sg13_lv_pmos w=320u l=2u ng=32
.ends reference
