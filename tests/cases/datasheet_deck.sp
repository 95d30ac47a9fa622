Noise of the track and hold loops

xota vcmf x vout ibias speed vdd 0 ota
xsampler vb x vout vcm vcmf p1e p1eb vdd vdd 0
+ sampler
rvin vins vin 200
.end
