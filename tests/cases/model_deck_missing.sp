deck with a missing include
.include model_absent.inc
.end
