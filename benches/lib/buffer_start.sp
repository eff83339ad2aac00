* starting guess for the buffer's driver gates in kimo_channel
* With the extracted buffer, ngspice's gmin and source stepping find no
* operating point of the channel from zero, and its transient fallback leaves
* nodes unsettled. Driver gates near their rest let Newton converge directly.
.nodeset v(xchannel.xbuf.pup)={vdd2 - 1.05} v(xchannel.xbuf.pdn)=0.85
