* title
vhold top 0 0.6
.end
