* MCML unit sizes
.param iref=10u swing=0.40
.param wload=1.0u lload=0.13u
.param wpair=1.0u lpair=0.13u
.param wtail=2.0u ltail=0.5u ngtail=2
