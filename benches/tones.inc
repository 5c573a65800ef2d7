* loop gain tones: seven frequencies of two whole periods each, first on the voltage
* probe and then on the current probe; each starts at zero phase, so no waveform steps
.param f1=25k f2=40k f3=65k f4=100k f5=150k f6=230k f7=350k
.param periods=2 tone_start=50u
.param v1={tone_start} v2={v1+periods/f1} v3={v2+periods/f2} v4={v3+periods/f3} v5={v4+periods/f4} v6={v5+periods/f5} v7={v6+periods/f6}
.param i1={v7+periods/f7} i2={i1+periods/f1} i3={i2+periods/f2} i4={i3+periods/f3} i5={i4+periods/f4} i6={i5+periods/f5} i7={i6+periods/f6}
.param tone_end={i7+periods/f7}
.func burst(start, frequency) {u(time-start)*u(start+periods/frequency-time)*sin(2*pi*frequency*(time-start))}
.func bursts(a1, a2, a3, a4, a5, a6, a7) {burst(a1, f1)+burst(a2, f2)+burst(a3, f3)+burst(a4, f4)+burst(a5, f5)+burst(a6, f6)+burst(a7, f7)}
.csparam f1={f1} f2={f2} f3={f3} f4={f4} f5={f5} f6={f6} f7={f7}
.csparam v1={v1} v2={v2} v3={v3} v4={v4} v5={v5} v6={v6} v7={v7}
.csparam i1={i1} i2={i2} i3={i3} i4={i4} i5={i5} i6={i6} i7={i7} tone_end={tone_end}
