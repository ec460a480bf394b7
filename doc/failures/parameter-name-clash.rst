A deck parameter named like a function
======================================

A ``.param`` named after an ngspice function (``ln``) was taken as the function inside expressions,
which broke the expressions that used it. Parameter names in the project's decks now
never repeat the name of a built-in function.
