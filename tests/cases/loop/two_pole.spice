* a loop of two poles, gain a0 at dc, broken at gate as the precharge loop is

lbreak out gate 1g
cinject inject gate 1
vinject inject 0 dc 0 ac 1

* inverting stage, pole f1
gfirst first 0 gate 0 {polarity * a0 / 1k}
rfirst first 0 1k
cfirst first 0 {1 / (6.2831853 * f1 * 1k)}

* follower stage, pole f2
gsecond 0 out first 0 1m
rsecond out 0 1k
csecond out 0 {1 / (6.2831853 * f2 * 1k)}
